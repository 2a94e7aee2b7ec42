adfbamp input held outside its range, reached from 0.9 V and back through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p vhold=0.5

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})

* SOURCE
* 0.9 V until 30 us, vhold from 31 to 81 us, 0.9 V again from 82 us, 1 us edges;
* a vhold above the supply holds inp at vdd
vsrc src 0 pwl(0 0.9 30u 0.9 31u {min(vhold, vdd)} 81u {min(vhold, vdd)} 82u 0.9)
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 {cload}

.save v(inp) v(out) i(vdd)

.control
tran 20n 110u 0 50n
let vin = v(inp)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata hold.txt vin out idd
.endc
.end
