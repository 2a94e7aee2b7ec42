adfbamp bias start-up from a supply ramp
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0

* SUPPLY RAMP, INPUT AND LOAD
vdd vdd 0 pwl(0 0 10u {vdd})
vin in 0 0.9
rin in inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

xdut vdd 0 inp out out heavy adfbamp
cload out 0 100p

.control
save v(xdut.xbias.vr) v(xdut.xbias.vst)
tran 10n 40u

* START-UP RECORD
* The generator is read by its node voltages alone (vr and vst are labelled in
* its drawn cell). The delivered current is linear in vr, and measure.py
* derives it from there.
let vres = v(xdut.xbias.vr)
let vgs_start = v(xdut.xbias.vst)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vres vgs_start
.endc
.end
