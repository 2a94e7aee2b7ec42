.subckt adfbamp_stage3 vdd vss v2 out vbn

* OUTPUT DEVICE
* 100 fingers of 1/1, so that every replica here and in the feedback block is a whole
* finger of it. A 2/1 finger carries only 1.1 times a 1/1 finger at the same gate.
XM8 out v2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=100 ad=14.5 as=14.645 pd=158 ps=159.58

* SINK FLOOR
* sixteen 0.5 uA units, about a quarter of the quiescent current, which the control
* only adds to, so the sink never starves while v2 sits low as the bias starts
XM9 out vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=4.93 pd=41.28 ps=43.86

* CLASS-AB CONTROL
* Two fingers of M8 (1:50) take their current from a 1.17 uA reference and the
* remainder is mirrored 1:30 into the sink, so the sink falls as M8 pushes and rises
* as it lets go, with 0.6 times the gm of M8. The quiescent current is
* (floor + 30 Iref)/1.6, a ratio of vbn devices at every corner, 27.8 uA at tt. A
* 1.34 uA reference gave 31.3 uA and put the supply past 50 uA at three sigma of
* mismatch. At r = 1 the replica took the whole reference once M8 passed 1.7 times
* its quiescent current, and out rang by 17 mV after the hand-over of a 1 ms supply
* ramp.
XM30 na v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 na v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
* A stack of two halves, each four 2.3/2 fingers, built like the bias diode, so that
* it has nearly four times its first area at the units' own length. 2.3 um fingers
* carry 1.17 times the diode's current.
XM32 na vbn nb vss sky130_fd_pr__nfet_01v8 w=9.2 l=2 nf=4 ad=1.33 as=2.0 pd=10.36 ps=15.54
XM32B nb vbn vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=2 nf=4 ad=1.33 as=2.0 pd=10.36 ps=15.54

* REMAINDER MIRROR
* lvt, so the diode still carries the reference at 0.92 V of supply when the bias
* starts (a regular-Vt diode let out rise 29 mV there at ss_cold). The replica
* drain sits 0.48 to 0.71 V below vdd against 0.72 to 1.08 V across M8, which
* keeps the replica within 4.3% of M8 at every corner. 4 um long, four times the
* first area, because the lvt pair's mismatch carried 0.7 uA of supply sigma.
XM33 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM34 ng na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM35 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units against thirty put the sink path's pole near 6 MHz
XM36 out ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=30 ad=8.7 as=8.99 pd=77.4 ps=79.98
.ends adfbamp_stage3
