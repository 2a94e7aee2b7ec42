adfbamp whole buffer from power-up in the heavy range, inp at 0.9, 1.0 and 0.8 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=1 cload=1n

* SUPPLY RAMP
* The dc values hold the operating point of the sweeps after the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* SOURCE
* levels end at 40, 80 and 120 us, with 1 us edges
vsrc src 0 dc 0.9 pwl(0 0.9 40u 0.9 41u 1.0 80u 1.0 81u 0.8)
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

.save v(inp) v(inn) v(out) i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 50n 120u 0 100n
let vin = v(inp)
let idd = -i(vdd)
wrdata function.txt vin out idd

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
