adfbamp bias generator alone, start-up from a supply ramp into the core's bias diode
.options num_threads=1

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})

* GENERATOR AND LOAD
* The load is the core's bias diode XM0, with a meter in its drain.
xdut vdd 0 ibias adfbamp_bias
vmeter ibias diode 0
xm0 diode diode d0 0 sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=4 ad=1.19 as=1.78 pd=9.36 ps=14.04
xm0b d0 diode 0 0 sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=4 ad=1.19 as=1.78 pd=9.36 ps=14.04

.control
save v(xdut.vr) v(xdut.vst) i(vmeter)
tran 100n 40u

* START-UP RECORD
let vres = v(xdut.vr)
let vgs_start = v(xdut.vst)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vres vgs_start

* FINAL VALUES
let last = length(vres) - 1
let ibias_ua = i(vmeter)[last] * 1e6
let vres_mv = vres[last] * 1e3
echo "ibias_ua = $&ibias_ua"
echo "vres_mv = $&vres_mv"
.endc
.end
