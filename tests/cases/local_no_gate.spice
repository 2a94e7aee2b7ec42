* a stage 2 whose input device is a regular pfet, so no lvt gate sits on v1
.subckt adfbamp_stage2 vdd vss v1 v2 vbn
XM6 v2 v1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16
.ends adfbamp_stage2
.subckt adfbamp_fb vdd vss v1 vf
XMC vf v1 vf vss sky130_fd_pr__nfet_01v8 w=11 l=10
.ends adfbamp_fb
