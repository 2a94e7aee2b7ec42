.subckt adfbamp_stage3 vdd vss v2 out vbn

* OUTPUT DEVICE
* 50 fingers of 2/1, so that one finger in the feedback block is an exact 1:50 replica
XM8 out v2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=50 ad=14.5 as=14.79 pd=129 ps=131.58

* SINK
* sixty 0.5 uA units, 30 uA for the falling slew at ss_cold
XM9 out vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=60 ad=17.4 as=17.69 pd=149.28 ps=151.77
.ends adfbamp_stage3
