adfbamp loop gain, broken at the inverting input, into cload
.options num_threads=1 sparse
* KLU at pivrel=1e-2 gave numerical noise in place of the loop gain above 2 kHz on
* the extracted core with the high-poly division (ss_cold, 80 pF); the sparse
* solver at the same pivrel agrees with KLU at its default pivrel to 0.1 deg.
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

xdut vdd 0 inp inn out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

* LOOP BREAK
* The choke closes the loop at DC and the 1 F capacitor carries the test signal,
* so inn sees the AC source alone from 10 mHz up.
lbreak out inn 1G
cbreak inn drive 1
vtest drive 0 dc 0 ac 1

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

ac dec 20 10m 1G
let t = -v(out)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t
.endc
.end
