adfbamp step response in the heavy range, vstep about 0.9 V (0.8 to 1.0 V) through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.include $ROOT/benches/sense.spice
.param heavy=1 cload=1n ipush=0 vstep=0.2

* SUPPLY RAMP
* The dc values hold the operating point of the sweeps after the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* SOURCE
* vstep about 0.9 V, 1 us edges at 40 us and 80 us
vsrc src 0 dc 0.9 pwl(0 {0.9 - vstep/2} 40u {0.9 - vstep/2} 41u {0.9 + vstep/2} 80u {0.9 + vstep/2} 81u {0.9 - vstep/2})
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

* DC LOAD
* ipush pushed into out (drawn from it when negative), rising with the supply so
* that out starts from rest before the first edge
iload 0 out pwl(0 0 10u {ipush})

* NR DIODE COPY
xsnr vdd xdut.xcore.nr adfbamp_sense_nr

* RISING CLAMP COPY
xscl vdd xdut.xcore.v2 xdut.ibias adfbamp_sense_clamp

.save v(inp) v(inn) v(out) v(xdut.xcore.vf) v(xdut.xcore.v1) i(v.xsnr.vd) i(v.xscl.vd) i(v.xscl.vu)

.control
set wr_singlescale
set wr_vecnames
tran 20n 120u 0 50n
let vin = v(inp)
let vf = v(xdut.xcore.vf)
let vgc = v(xdut.xcore.v1) - v(xdut.xcore.vf)
let inr = i(v.xsnr.vd)
let icl = i(v.xscl.vd) - i(v.xscl.vu)
wrdata step.txt vin out vf vgc inr icl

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
