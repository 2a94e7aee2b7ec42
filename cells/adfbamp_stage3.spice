.subckt adfbamp_stage3 vdd vss v2 out vbn gh v1 nl nu heavy

* OUTPUT DEVICE
* 100 fingers of 1/1, so that every replica here and in the feedback block is a whole
* finger of it. A 2/1 finger carries only 1.1 times a 1/1 finger at the same gate.
XM8 out v2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=100 ad=14.5 as=14.645 pd=158 ps=159.58

* SINK FLOOR
* ten 0.5 uA units, about a fifth of the quiescent current, which the control
* only adds to, so the sink never starves while v2 sits low as the bias starts.
* Sixteen put the supply at 49.8 uA at mean plus 3 sigma of 100 seeds (tt), 0.2 uA
* short of its row. Twelve took M8's quiescent current 1.2 uA lower, and ten take
* it 0.6 uA lower again, so that the supply leaves room for a larger stage-1
* tail. Nine cost the 200 mV fall at ss_cold into 120 pF 8 mV more overshoot
* through the knee (extracted). The six fingers left are XM9D, off, which keep
* the sink rows' pattern.
XM9 out vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.19 pd=25.9 ps=28.48
XM9D out vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=1.74 as=1.74 pd=15.3 ps=15.3

* CLASS-AB CONTROL
* Two fingers of M8 (1:50) take their current from a reference of about 1.2 uA
* and the remainder is mirrored 1:30 into the sink, so the sink falls as M8 pushes
* and rises as it lets go, with 0.6 times the gm of M8. The quiescent current is
* (floor + 30 Iref)/1.6, a ratio of vbn devices at every corner. A 1.34 uA
* reference gave 31.3 uA and put the supply past 50 uA at three sigma of
* mismatch. At r = 1 the replica took the whole reference once M8 passed 1.7 times
* its quiescent current, and out rang by 17 mV after the hand-over of a 1 ms supply
* ramp.
XM30 na v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 na v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
* A stack of two halves, each four 2.3/2 fingers, built like the bias diode, so
* that it has nearly four times its first area at the units' own length. 2.15 um
* fingers saved 1.9 uA of supply but took the 1 ms ramp's hand-back at ff_cold
* into 80 pF from 5.2 to 10.7 mV on the schematic and 22.4 mV extracted.
XM32 na vbn nb vss sky130_fd_pr__nfet_01v8 w=9.2 l=2 nf=4 ad=1.33 as=2.0 pd=10.36 ps=15.54
XM32B nb vbn vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=2 nf=4 ad=1.33 as=2.0 pd=10.36 ps=15.54

* REMAINDER MIRROR
* lvt, so the diode still carries the reference at 0.92 V of supply when the bias
* starts (a regular-Vt diode let out rise 29 mV there at ss_cold). The replica
* drain sits 0.48 to 0.71 V below vdd against 0.72 to 1.08 V across M8, which
* keeps the replica within 4.3% of M8 at every corner. 4 um long, four times the
* first area, because the lvt pair's mismatch carried 0.7 uA of supply sigma.
* One finger of XM34 into one unit of XM35 keeps the remainder's gain of 30
* into the sink at half the branch current, 0.66 uA less than two fingers into
* two units. The slower ng node costs the 1 ms ramp's hand-back 4 mV (ss_cold,
* 80 pF, 15.8 against 11.7 mV of excess, extracted).
XM33 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM34 ng na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM35 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM35D ng vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ the diode pair's other finger, off
XM36 out ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=30 ad=8.7 as=8.99 pd=77.4 ps=79.98

* KNEE
* Two more whole fingers of M8 (1:50) against 0.3 of a unit (XM61, 0.6/2) put
* the knee near 7.5 uA in M8. Below it the deficit flows in the diode XM62 and
* three copies of it act: a linear pull-down of v2, a square-law boost into the
* remainder diode and a deep boost once M8 is off. Above the knee the
* subtraction alone sets the sink, so the small-signal path is the linear
* stage's. With half a unit (12.5 uA) the knee came into the 80 to 120 pF falls
* at some corners and not at others, and its hand-back took their overshoot to
* 27.3 mV (ss_cold, 100 pF, extracted). Pushed current lowers M8's rest by
* I/1.6, and no knee position clears every load and DC current, so the knee
* stays and the boost's gain rises from zero below it.
XM60 nk v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM60B nk v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM61 nk vbn ns vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM62 nk nk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* V2 PULL-DOWN
* XM67 pulls v2 down by about 2.1 times XM65's copy past the dead zone, so the
* loop holds M8 below the knee while out slews. Without it the pushed fall
* overshot 101 mV (ss_cold, 80 pF, 20 uA pushed, schematic, the linear boost in
* place). At 0.84 the schematic met every edge, but the drawing's 15 fF on nk
* slows the knee, and the extracted 100 pF fall at ss_cold with 20 uA pushed
* moved back 9.07 mV. At 1.68 the heavy range's 330 pF fall moved back 2.93 mV
* at ss_cold, and at 2.1 it moves back at no corner, but the 1 nF fall with
* 20 uA drawn moves back 1.20 mV at tt (0.77 at 1.68, 0.99 at 1.89) and the
* light range's 330 pF fall overshoots 14.1 mV at ss_cold (9.42 at 1.68, all
* extracted).
XM65 nq nk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM66 nq nq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM67 v2 nq vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* A dead zone of 24 to 55 nA takes XM65's copy of the knee's standing current,
* so none reaches v2 at rest. Its reach is 4.34 (ff_cold) to 10.8 (ss_hot) times
* XM65's copy at rest, 1.76 in the worst of 30 seeds at ff_cold (op bench,
* schematic). A 0.42/16 reached only 1.0 times the copy at ff_cold on the
* drawing.
XMQ nq vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SQUARE-LAW BOOST
* Twice the deficit runs down a stack of two diodes, and the follower XM73 at the
* fixed XM74 closes a weak-inversion translinear loop, so XM75 sinks about
* 1.5 (2 I_d)^2/I_74 from na, which the 1:30 mirror carries into the sink. Its
* gain grows with the deficit as the bandwidth of nk does, and the stack carries
* the knee's standing current, so nothing waits on a node charging from vss.
* The former 40x linear copy behind the dead zone XMQ made the pushed fall
* chatter at 2 MHz (ss_cold, 80 pF, 20 uA pushed: out moved back 59.4 mV inside
* the edge), and with that copy removed the edge read 0 mV. With 16 fingers of
* XM75 the same edge moved back 20.8 mV, and with 8 the 100 pF edge 3.5 mV. With
* 4 the return into 1 nF from a hold at vdd took 22.7 us at ff_cold (bench
* hold, heavy range). The lvt devices XM71 and XM73 face each other in the loop,
* so their thresholds cancel. At rest XM75 carries 0.16 (ss_hot) to 1.31 nA
* (ff_hot), at most 5.1 nA in 30 seeds (ff_cold, op bench, schematic).
XM70 nt nk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM71 nt nt nm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM72 nm nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM73 vdd nt nx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM74 nx vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 66 nA at tt, drawn from vdd through XM73 at rest
XM75 na nx vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DEEP BOOST
* Once M8 is off the deficit is XM61's whole current, and five copies of it
* against four fingers of XM61's own size leave one copy, 24 times into na. The
* threshold is a ratio of the knee's reference at every corner, at 0.8 of it,
* and only a fall that takes M8 off reaches it, where the local loops through M8
* have no gain left. It keeps the peak sink at 6.0 (ss_cold) to 12.3 (ff_cold)
* times the quiescent current (bench classab, schematic), where the square law
* alone (four fingers of XM75) gave 2.6 to 3.6. A one-unit 2/2 dead zone put the
* threshold at about 0.83 of XM61 at ss_cold and 0.68 at tt, and the 330 pF fall
* with 20 uA pushed moved back 2.07 mV at ss_cold. Six copies against the unit,
* a lower threshold, moved it back 6.27 mV. At rest the dead zone's reach is
* 42.0 (ff_cold) to 156 (ss_hot) times XM76's copy, 17.4 in the worst of 30
* seeds at ff_cold and at least 28.5 at the other corners (op bench,
* schematic).
XM76 nd nk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM77 nd vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 nf=4 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM78 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM79 na nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=24 ad=6.96 as=6.96 pd=48.58 ps=48.58

* POWER-UP STATE
* The knee's half unit returns through the hold and the supply detector, so the
* boost and the falling clamp stay off until the hold is released and the supply
* is in range. Without it the boost fought M8 as the hold let go at 0.98 V
* (ss_hot), and out gave back 11 mV of the 1 ms ramp.
XM63 ns gh nz vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM69 nz nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE
* Six times stage 1's release current (XM26) into nk, which cancels the deficit
* while the inputs sit below the range. Without it the falling clamp overrode the
* release: out rose 23 mV and fell back as the catcher became ready in a 1 ms
* ramp (ff_cold), and a hold at 0 V rang by 15 mV (ss_cold, 330 pF).
XMR nk nl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CATCHER
* Keeps nk a few nA short of XM62's conduction while M8 carries more than the
* knee, so the boost starts within a few tens of ns of M8 falling below it.
* XMB1 as four fingers and XMC as two hold XM62 at 0.53 (ss_hot) to 2.3 nA
* (ff_hot) at rest (op bench, schematic); with one finger each it took 1.3 to
* 5.7 nA.
XMB1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.87 as=0.58 pd=6.87 ps=4.58
XMB2 p2 p2 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 p2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC ns p2 nk vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* FALLING CLAMP INTO V1
* Twice the deficit is fed into v1, so v1 never winds down onto the anti-windup
* clamp while out slews down. With four times, the clamp held M8 at 3.9 uA in the
* long fall of bench classab (tt, schematic, 70 nA of deficit), so the deep
* boost never came on, and M8 now goes off there. A v2 clamp instead left v1
* 100 mV below its level and the 1 nF fall overshot 26 to 33 mV.
* The dead zone XMD keeps the knee's standing current out of v1. Without it the
* DC gain fell to 71.6 dB, and at 1.0 times XMF's copy (a 0.42/16 on the
* drawing) to 63.1 dB at ff_cold. Its reach, 67 to 114 nA, is 17.7 (ff_cold) to
* 57.3 (ss_hot) times XMF's copy at rest, 7.68 in the worst of 30 seeds at
* ff_cold (op bench, schematic). While the clamp holds v1 in a fall, the boost
* grows with stage 1's tail plus XMD's reach, so XMD is larger than XMQ: at the
* size of XMQ a return into 1 nF from a hold at vdd took 23.3 us at tt
* (extracted, with the knee at 12.5 uA). The clamp sets the deficit of a long
* fall near (tail + reach)/2, so the reach also sets the boost there: at 0.84/8
* that return took 19.9 us at ff_cold (bench hold, heavy range, 1 nF), and at
* 1.26/8 (with four fingers of XM75) the 330 pF fall with 20 uA pushed moved
* back 1.7 mV at ss_cold.
XMF nv nk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD nv vbn vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=8 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* In the heavy range XMD2 widens the reach to 1.5/8, so a long fall into 1 nF
* carries a larger deficit and more boost. A return from a hold at vdd into 1 nF
* took 20.9 us at ff_cold with the light range's reach alone and 18.3 us with
* it, while the heavy 1 nF fall with 20 uA drawn overshoots 18.6 mV at ss_hot
* (0.6/8: 16.6 us and 20.8 mV; 0.52/8: 18.0 us and 19.6 mV; extracted). In the
* light range a reach of 1.6/8 moved the 330 pF fall with 20 uA pushed back
* 4.8 mV at ss_cold (schematic), so the light reach stays.
* The switch XMS sits on nv and XMD2 below it, so that the light range's nv
* carries no floating device, only XMS's off drain. With XMD2 on nv its
* source floated, and its inverted channel moved the light range's 200 mV
* fall with 20 uA pushed back 1.85 mV at ss_cold into 80 pF. It now moves
* back 0.67 mV (0.60 mV without the pair, extracted).
XMS nv heavy nvh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 nvh vbn vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMG nv nv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH nw nv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI nw nw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ v1 nw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends adfbamp_stage3
