adfbamp whole buffer from power-up, inp at 0.9, 1.0 and 0.8 V through 10 kOhm into 100 pF
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})

* SOURCE
* levels end at 40, 80 and 120 us, with 1 us edges
vsrc src 0 pwl(0 0.9 40u 0.9 41u 1.0 80u 1.0 81u 0.8)
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 100p

.save v(inp) v(out) i(vdd)

.control
tran 50n 120u 0 100n
let vin = v(inp)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata function.txt vin out idd
.endc
.end
