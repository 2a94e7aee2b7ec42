* three fingers of one device, one written drain and source the other way, a
* fourth on other nets, a fifth of another width, a shorted dummy twice, a
* capacitor and a resistor
.subckt cell vdd vss a b
X0 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X1 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=1
X3 vdd g b vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X4 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=2 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X7 a b vss sky130_fd_pr__res_high_po_0p69 l=52
X8 a b vss sky130_fd_pr__res_high_po_0p69 l=52
C0 a b 1.5e-16
.ends cell
