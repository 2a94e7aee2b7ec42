adfbamp step response, vstep about 0.9 V (0.8 to 1.0 V) through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.include $ROOT/benches/sense.spice
.param heavy=0 cload=100p ipush=0 vstep=0.2

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})

* SOURCE
* vstep about 0.9 V, 1 us edges at 40 us and 80 us
vsrc src 0 pwl(0 {0.9 - vstep/2} 40u {0.9 - vstep/2} 41u {0.9 + vstep/2} 80u {0.9 + vstep/2} 81u {0.9 - vstep/2})
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 {cload}

* DC LOAD
* ipush pushed into out (drawn from it when negative), rising with the supply so
* that out starts from rest before the first edge
iload 0 out pwl(0 0 10u {ipush})

* NR DIODE COPY
xsnr vdd xdut.xcore.nr adfbamp_sense_nr

* RISING CLAMP COPY
xscl vdd xdut.xcore.v2 xdut.ibias adfbamp_sense_clamp

* Node voltages and the copy's current only, so that the deck runs on the
* extracted core. The MOSCAP's threshold comes from the op bench.
.save v(inp) v(out) v(xdut.xcore.vf) v(xdut.xcore.v1) i(v.xsnr.vd) i(v.xscl.vd) i(v.xscl.vu)

.control
tran 20n 120u 0 50n
let vin = v(inp)
let vf = v(xdut.xcore.vf)
let vgc = v(xdut.xcore.v1) - v(xdut.xcore.vf)
let inr = i(v.xsnr.vd)
let icl = i(v.xscl.vd) - i(v.xscl.vu)
set wr_singlescale
set wr_vecnames
wrdata step.txt vin out vf vgc inr icl
.endc
.end
