.subckt adfbamp_core vdd vss inp inn out ibias heavy

* BIAS DIODE
* two 0.5 uA units, every tail and sink mirrors vbn. A stack of two halves, each
* four fingers of the 2/2 unit in parallel, gives four times the area of a unit
* pair at the units' own length, which halves the 1.1 uA of supply sigma that the
* diode's threshold set at 8 um2. A single 4/4 device would feed 0.71 times the
* current into every 2/2 mirror. The fingers are 2.05 um wide because the lower
* half runs at a small drain voltage, which at 2 um put 2.5% more into every mirror.
XM0 ibias ibias d0 vss sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=4 ad=1.19 as=1.78 pd=9.36 ps=14.04
XM0B d0 ibias vss vss sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=4 ad=1.19 as=1.78 pd=9.36 ps=14.04

* INPUT LOW-PASS
* both pairs take ni
xl vss inp ni adfbamp_lpf

* GAIN STAGES
x1 vdd vss ni inn v1 ibias hb nl adfbamp_stage1
x2 vdd vss v1 v2 ibias gh heavy nu nv adfbamp_stage2
xt vdd vss v1 v2 out nv adfbamp_track
x3 vdd vss v2 out ibias gh v1 nl nu heavy adfbamp_stage3

* COMPENSATION
xf vdd vss out ni v2 v1 ibias vf nr ramp vmid adfbamp_fb

* LOAD RANGE
xr vdd vss ibias heavy hb ramp vmid adfbamp_range
.ends adfbamp_core
