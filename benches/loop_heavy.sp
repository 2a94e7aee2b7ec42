adfbamp loop gain in the heavy range, broken at the inverting input, then again with heavy low
.options num_threads=1 sparse
* KLU at pivrel=1e-2 gives numerical noise in place of the loop gain on the
* extracted core with the high-poly division, as in bench loop.
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=1 cload=1n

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
set wr_singlescale
set wr_vecnames

* RANGE AS GIVEN
op
let out_dc_mv = 1000*(v(out) - v(inp))
echo "operating point: out - inp is $&out_dc_mv mV"
if abs(out_dc_mv) > 20
  echo "error: operating point is not the buffer's"
  quit 1
end
ac dec 20 10m 1G
let t = -v(out)/v(inn)
wrdata loop.txt t

* HEAVY LOW
* The second sweep shows that the range input reaches the loop.
alter @eheavy[gain] = 0
op
let out_dc_mv = 1000*(v(out) - v(inp))
echo "operating point, heavy low: out - inp is $&out_dc_mv mV"
if abs(out_dc_mv) > 20
  echo "error: operating point with heavy low is not the buffer's"
  quit 1
end
ac dec 20 10m 1G
let t = -v(out)/v(inn)
wrdata loop_low.txt t
.endc
.end
