adfbamp DC load regulation, DC sweeps of current pushed into out and drawn from it, into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p

vdd vdd 0 {vdd}
vsrc src 0 0.9
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

* DC LOAD
ipush 0 out dc 0
idraw out 0 dc 0

.control
op
* A self-biased loop can settle at zero current, so the sweeps are refused unless
* the buffer holds its input at DC.
let out_dc_mv = 1000*(v(out) - v(inp))
echo "out_dc_mv = $&out_dc_mv"
if abs(out_dc_mv) > 20
  echo "error: operating point is not the buffer's"
  quit 1
end

* SWEEPS
* Each from zero, so every point starts from its neighbour's solution. A ramp in
* a transient would not do: the loop's inductive output impedance adds about
* 0.4 mV per uA/us.
set wr_singlescale
set wr_vecnames
dc ipush 0 200u 0.5u
let error = v(out) - v(inp)
wrdata dcload_push.txt error
dc idraw 0 100u 0.25u
let error = v(out) - v(inp)
wrdata dcload_draw.txt error
.endc
.end
