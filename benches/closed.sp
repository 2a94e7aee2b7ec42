adfbamp closed-loop gain, out over inp and over the 10 kOhm source, into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p

vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

.control
op
* A self-biased loop can settle at zero current, so the sweep is refused unless
* the buffer holds its input at DC.
let out_dc_mv = 1000*(v(out) - v(inp))
echo "out_dc_mv = $&out_dc_mv"
if abs(out_dc_mv) > 20
  echo "error: operating point is not the buffer's"
  quit 1
end

ac dec 40 100 100Meg
let h = v(out)/v(inp)
let hs = v(out)/v(src)
set wr_singlescale
set wr_vecnames
wrdata closed.txt h hs
.endc
.end
