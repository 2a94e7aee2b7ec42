adfbamp DC load held in steps in the heavy range, idraw drawn from out and then ipush pushed into it, inp at 0.9 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=1 cload=1n idraw=20u ipush=20u

* SUPPLY
* The run starts at the operating point, so out is at rest before the first load
* edge. The dc values hold the operating point of the sweeps after the transient.
vdd vdd 0 dc {vdd}

vsrc src 0 dc 0.9
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
* vinj closes the loop at 0 V and carries the test signal of the proof
vinj inn out dc 0 ac 0
xdut vdd 0 inp inn out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

* DC LOAD
* Drawn from out as iload is positive: none until 20 us, idraw from 21 to 100 us,
* none from 101 us, ipush pushed in from 121 us to the end, 1 us edges. The
* sweeps run unloaded.
vload out nload 0
iload nload 0 dc 0 pwl(0 0 20u 0 21u {idraw} 100u {idraw} 101u 0 120u 0 121u {-ipush})

.save v(inp) v(inn) v(out) i(vload)

.control
tran 20n 200u 0 200n
let vin = v(inp)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
wrdata dcstep.txt vin out iload

* RANGE PROOF
* Loop gain through vinj with heavy as given, then with heavy low, as in
* step_heavy
alter @vinj[acmag] = 1
ac dec 20 10m 100Meg
let t = -v(out)/v(inn)
wrdata loop.txt t
alter @eheavy[gain] = 0
ac dec 20 10m 100Meg
let t = -v(out)/v(inn)
wrdata loop_low.txt t
.endc
.end
