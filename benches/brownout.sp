adfbamp brown-out, the supply down to 0.9 V for 100 us and back in 10 us, inp at 0.9 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.include $ROOT/benches/sense.spice
.param heavy=0 cload=120p

* SUPPLY
* From the operating point, down from 5 to 15 us, at 0.9 V until 115 us, back by
* 125 us. The figures are the brown-out's own, because the power-up is the
* powerup bench's. A 300 us dwell at 0.9 V gave the same overshoot, within 5 uV
* at ss_cold and ff_hot in both ranges.
vdd vdd 0 pwl(0 {vdd} 5u {vdd} 15u 0.9 115u 0.9 125u {vdd})

* SOURCE
vsrc src 0 0.9
rsrc src inp 10k

* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

* NR DIODE COPY
xsnr vdd xdut.xcore.nr adfbamp_sense_nr

* M8 COPY
xsm8 vdd xdut.xcore.v2 out adfbamp_sense_m8

.save v(vdd) v(inp) v(out) v(xdut.xcore.v1) v(xdut.xcore.vf) i(vdd) i(v.xsnr.vd) i(v.xsm8.vd)

.control
tran 20n 185u 0 100n
let supply = v(vdd)
let vin = v(inp)
let v1 = v(xdut.xcore.v1)
let vf = v(xdut.xcore.vf)
let idd = -i(vdd)
let inr = i(v.xsnr.vd)
let im8 = i(v.xsm8.vd)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt supply vin out v1 vf idd inr im8
.endc
.end
