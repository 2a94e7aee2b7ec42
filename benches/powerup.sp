adfbamp power-up by a supply ramp over tramp, inp at 0.9 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=120p tramp=1u
.csparam tramp={tramp}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* SOURCE
vsrc src 0 0.9
rsrc src inp 10k

* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 {cload}

.save v(vdd) v(inp) v(out) v(xdut.xcore.v1) v(xdut.xcore.vf) i(vdd)

.control
let stop = tramp + 60u
tran 5n $&stop 0 20n
let supply = v(vdd)
let vin = v(inp)
let v1 = v(xdut.xcore.v1)
let vf = v(xdut.xcore.vf)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt supply vin out v1 vf idd
.endc
.end
