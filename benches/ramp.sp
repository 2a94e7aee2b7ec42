adfbamp slow power-up, 1 ms supply ramp, inp at vdd/2 through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param cload=120p

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1m {vdd})

* SOURCE
* two 20 kOhm resistors from the supply, 10 kOhm seen from inp
vdiv div 0 pwl(0 0 1m {vdd})
rtop div inp 20k
rbottom inp 0 20k

* BUFFER AND LOAD
xdut vdd 0 inp out out adfbamp
cl out 0 {cload}

.save v(vdd) v(inp) v(out) i(vdd)

.control
tran 100n 1.1m 0 200n
let supply = v(vdd)
let vin = v(inp)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt supply vin out idd
.endc
.end
