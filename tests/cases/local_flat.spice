* extracted core, flat, as a C-only extraction writes it
.subckt adfbamp_core vdd vss inp inn out ibias
X0 v2 v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58
+ w=5 l=1
X1 nc v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 vf v1 vf vss sky130_fd_pr__nfet_01v8 ad=3.19 pd=22.58 as=3.19 ps=22.58 w=11 l=10
X3 v1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=2.5
C0 v1 vss 4.1f
C1 nr vss 2.2f
.ends adfbamp_core
.subckt adfbamp_bias vdd vss ibias
.ends adfbamp_bias
