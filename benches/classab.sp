adfbamp class-AB output currents, inp from 0.9 V down to 0.2 V and up to 1.2 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.include $ROOT/benches/sense.spice
.param heavy=0 cload=2n

* SUPPLY
* The run starts at the operating point, so M8 sits at its quiescent current
* before the first edge.
vdd vdd 0 {vdd}

* SOURCE
* 0.9 V until 2 us, down to 0.2 V by 3 us, up to 1.2 V from 8 to 9 us. Into 2 nF
* out is still slewing down at 8 us, far above 0.35 V, so the sink stays saturated
* through the whole falling window.
vsrc src 0 pwl(0 0.9 2u 0.9 3u 0.2 8u 0.2 9u 1.2)
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
* vload reads the load's current, positive as it charges
xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
vload out load 0
cl load 0 {cload}

* M8 COPY
xsm8 vdd xdut.xcore.v2 out adfbamp_sense_m8

.save v(inp) v(out) i(vload) i(v.xsm8.vd)

.control
tran 10n 14u 0 50n
let vin = v(inp)
let iload = i(vload)
let im8 = i(v.xsm8.vd)
set wr_singlescale
set wr_vecnames
wrdata classab.txt vin out iload im8
.endc
.end
