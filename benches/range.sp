adfbamp range change, heavy toggled low to high and back, inp at 0.9 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=330p

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})

* SOURCE
vsrc src 0 0.9
rsrc src inp 10k

* LOAD RANGE
* heavy rises at 60 us and falls at 120 us with 1 us edges, through a gate
* driver's resistance, once the buffer has settled from power-up
vheavy hdrive 0 pwl(0 0 60u 0 61u {vdd} 120u {vdd} 121u 0)
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 {cload}

.save v(heavy) v(out) v(vdd)

.control
tran 20n 180u 0 50n
let pin = v(heavy)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata range.txt pin supply out
.endc
.end
