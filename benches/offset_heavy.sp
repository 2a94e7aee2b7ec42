adfbamp input offset from power-up in the heavy range, inp at vin through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=1 vin=0.9 cload=1n

* SUPPLY RAMP AND SOURCE
* The dc values hold the operating point of the sweeps after the transient. The
* offset is read from 66 to 70 us, because at ss_cold the rising clamp lets
* out rise into 1 nF at about 25 mV/us and some seeds were still rising at 40 us.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsrc src 0 dc {vin}
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
* vinj closes the loop at 0 V and carries the test signal of the proof
vinj inn out dc 0 ac 0
xdut vdd 0 inp inn out heavy adfbamp
cl out 0 {cload}

.save v(inp) v(inn) v(out) v(xdut.xcore.v1) v(xdut.xcore.vf)

.control
set wr_singlescale
set wr_vecnames
tran 50n 70u 0 100n
let error = v(out) - v(inp)
let v1 = v(xdut.xcore.v1)
let vf = v(xdut.xcore.vf)
wrdata offset.txt error v1 vf

* RANGE PROOF
* Loop gain through vinj with heavy as given, then with heavy low, both from the
* dc values of the sources. The closed-loop bandwidth would not do, because the
* feedforward from inp peaks it differently in each range.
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
