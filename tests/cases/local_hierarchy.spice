* cells of a buffer whose stage-2 gates sit one level below the core
.subckt adfbamp_stage2 vdd vss v1 v2 vbn
XM6 v2 v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16
XM7 v2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3
XM20 nc v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=5 l=1
XM21 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XM24 v1 gi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 $ drain on v1, stays
XM25 v2 v1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 $ regular pfet gate on v1, stays
.ends adfbamp_stage2
.subckt adfbamp_fb vdd vss v1 vf
XMC vf v1 vf vss sky130_fd_pr__nfet_01v8 w=11 l=10 $ MOSCAP gate on v1, stays
.ends adfbamp_fb
