adfbamp step response, 0.8 to 1.0 to 0.8 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param cload=100p

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})

* SOURCE
* 1 us edges at 40 us and 80 us
vsrc src 0 pwl(0 0.8 40u 0.8 41u 1.0 80u 1.0 81u 0.8)
rsrc src inp 10k

* BUFFER AND LOAD
xdut vdd 0 inp out out adfbamp
cl out 0 {cload}

.save v(inp) v(out) v(xdut.xcore.xf.vf) v(xdut.xcore.v1) @m.xdut.xcore.xf.xmc.msky130_fd_pr__nfet_01v8[vth]

.control
tran 20n 120u 0 50n
let vin = v(inp)
let vf = v(xdut.xcore.xf.vf)
let margin = v(xdut.xcore.v1) - v(xdut.xcore.xf.vf) - @m.xdut.xcore.xf.xmc.msky130_fd_pr__nfet_01v8[vth]
set wr_singlescale
set wr_vecnames
wrdata step.txt vin out vf margin
.endc
.end
