adfbamp bias start-up from a supply ramp
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice

* SUPPLY RAMP, INPUT AND LOAD
vdd vdd 0 pwl(0 0 10u {vdd})
vin in 0 0.9
rin in inp 10k
xdut vdd 0 inp out out adfbamp
cload out 0 100p

.control
save v(xdut.xbias.vr) v(xdut.xbias.vst)
save @m.xdut.xbias.xp3a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xp3b.msky130_fd_pr__pfet_01v8[id]
tran 10n 40u

* START-UP RECORD
* The delivered current is the drain current of the two output units, so no
* meter is placed in the ibias line.
let ibias = @m.xdut.xbias.xp3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xp3b.msky130_fd_pr__pfet_01v8[id]
let vres = v(xdut.xbias.vr)
let vgs_start = v(xdut.xbias.vst)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ibias vres vgs_start

* FINAL VALUES
let last = length(ibias) - 1
let ibias_ua = ibias[last] * 1e6
let vres_mv = vres[last] * 1e3
echo "ibias_ua = $&ibias_ua"
echo "vres_mv = $&vres_mv"
.endc
.end
