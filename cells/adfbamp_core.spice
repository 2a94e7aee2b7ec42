.subckt adfbamp_core vdd vss inp inn out ibias heavy

* BIAS DIODE
* two 0.5 uA units, every tail and sink mirrors vbn
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* GAIN STAGES
x1 vdd vss inp inn v1 ibias hb adfbamp_stage1
x2 vdd vss v1 v2 ibias adfbamp_stage2
x3 vdd vss v2 out ibias adfbamp_stage3

* COMPENSATION
xf vdd vss out inp v2 v1 ibias vf nr ramp vmid adfbamp_fb

* LOAD RANGE
xr vdd vss ibias heavy hb ramp vmid adfbamp_range
.ends adfbamp_core
