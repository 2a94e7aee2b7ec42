.subckt adfbamp_stage3 vdd vss v2 out vbn

* OUTPUT DEVICE
* 100 fingers of 1/1, so that every replica here and in the feedback block is a whole
* finger of it. A 2/1 finger carries only 1.1 times a 1/1 finger at the same gate.
XM8 out v2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=100 ad=14.5 as=14.645 pd=158 ps=159.58

* SINK FLOOR
* sixteen 0.5 uA units, about a quarter of the quiescent current, which the control
* only adds to, so the sink holds out while v2 sits low as the bias starts
XM9 out vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=4.93 pd=41.28 ps=43.86

* CLASS-AB CONTROL
* Two fingers of M8 (1:50) take their current from a 1 uA reference, and the remainder
* is mirrored 1:50 into the sink, so the sink falls as M8 pushes and rises as it lets go,
* with about the same gm as M8. The quiescent current is then
* (floor + 50 Iref)/2, a ratio of vbn units at every corner.
XM30 na v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 na v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 na vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units

* REMAINDER MIRROR
* The regular-Vt diode holds the replica drain 1.0 to 1.1 V below vdd, near the
* 0.72 to 1.08 V across M8, so the replica tracks M8 within 4% at every corner.
* Two units in the nfet diode against fifty in the sink keep that node's pole near
* 2 MHz, under the local loop's crossing.
XM33 na na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM34 ng na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM35 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM36 out ng vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=50 ad=14.5 as=14.79 pd=129 ps=131.58
.ends adfbamp_stage3
