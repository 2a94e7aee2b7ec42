adfbamp input held outside its range, reached from 0.9 V and back through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.include $ROOT/benches/sense.spice
.param heavy=0 cload=100p vhold=0.5

* SUPPLY
* The run starts at the operating point, so every hold begins from 0.9 V. From a
* power-up, out into 1 nF was still rising when the hold began. The power-up is
* the work of the start-up and power-up rows.
vdd vdd 0 {vdd}

* SOURCE
* 0.9 V until 5 us, vhold from 6 to 56 us, 0.9 V again from 57 us, 1 us edges;
* a vhold above the supply holds inp at vdd
vsrc src 0 pwl(0 0.9 5u 0.9 6u {min(vhold, vdd)} 56u {min(vhold, vdd)} 57u 0.9)
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

* NR DIODE COPY
xsnr vdd xdut.xcore.nr adfbamp_sense_nr

.save v(inp) v(out) i(vdd) v(xdut.xcore.vf) i(v.xsnr.vd)

* A 100 ns step limit moved the recovery times by at most 0.25 us (4%) against
* 50 ns at ss_cold and ff_hot, with every hold still quiet within 3 uV.
.control
tran 20n 85u 0 100n
let vin = v(inp)
let idd = -i(vdd)
let vf = v(xdut.xcore.vf)
let inr = i(v.xsnr.vd)
set wr_singlescale
set wr_vecnames
wrdata hold.txt vin out idd vf inr
.endc
.end
