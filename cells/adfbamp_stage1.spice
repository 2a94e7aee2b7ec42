.subckt adfbamp_stage1 vdd vss inp inn v1 vbn

* INPUT PAIR
* 25 um2 each for the offset budget, deep weak inversion at 0.25 uA
XM1 nd inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 v1 inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
* lvt, 75 um2 for matching, wide so that v1 stays high at ss_cold
XM3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM4 v1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=2.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* TAIL
* half a 0.5 uA unit, so gm1 came down with the feedback block's gain and GBW held
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends adfbamp_stage1
