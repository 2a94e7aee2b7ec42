.subckt adfbamp_track vdd vss v1 v2 out nv

* TRACKING CEILING OF THE RISING CLAMP
* Stage 2's clamp compares one finger of M8 with a fixed 0.7 of a unit, which a DC
* load drawn from out reaches: 20 uA drawn took M8 past it and left 15 mV of error
* at ss_cold. Here a second finger of M8 is compared with 1.24 times M8's own
* current low-passed over about 7 us at tt. The clamp's pull on v1 (XM50 in stage 2)
* flows through XM50B, so it acts only while both ceilings are passed: a slew
* from rest meets the fixed one, and a DC load moves the tracking one with it.
* At rest XM94's capacity, read saturated off a copy, is 1.27 (ss_cold) to 1.44
* (ff_hot) times XM90's finger (op bench, schematic). Under mismatch it spreads
* widely: 0.94 to 2.28 in 30 seeds at ss_cold (mean 1.27, sigma 0.27), 2 of
* them below 1, from single fingers of XM90 and XM92 and the small devices of
* the low-pass chain in weak inversion. In a seed below 1 the tracking
* comparator is on at rest, the pull on v1 then follows the fixed ceiling alone,
* and a DC load meets it again.
XM90 nmt v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of M8
XM51B nmt nmt vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM51
XM50B v1 nmt nv vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five times XM50, in series with it

* LOW-PASS COPY
* The copy of M8 is divided by 25 (50 fingers against two) and turned around, so
* that the low-pass node nfx carries about 10 nA and settles in about 7 us (the
* model's extraction at tt, at M8's quiescent current) on XM94's own gates and a
* small MOS capacitor. XM94 multiplies it back by 31, and the two-finger
* dividers on both sides match, so the ratio of the ceiling to the average is
* 1.24 at every corner. Divided by 100 the node charged from vss at about
* 4 mV/us after a power-up and reached a 20 uA load only after about 110 us at
* ss_hot. nfx starts from vss, so the fixed ceiling governs a power-up. XM95
* keeps 281 (ss_cold) to 861 mV (ff_hot) of saturation spare with out at 0.9 V.
XM92 nfd v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of M8
XM97 nfd nfd vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=50 ad=7.54 as=9.86 pd=82.16 ps=107.44
XM98 nfp nfd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
XM99 nfp nfp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM95 nfc nfp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM93 nfx nfx vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM94 nmt nfx vss vss sky130_fd_pr__nfet_01v8 w=62 l=2 nf=62 ad=9.28 as=12.18 pd=101.12 ps=132.72
XMC1 vss nfx vss vss sky130_fd_pr__nfet_01v8 w=16 l=10 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32

* OUTPUT IN RANGE
* The copy reaches nfx only while out is well below vdd. With inp held above its
* range, out sits near vdd, M8 is in triode and its finger copies read far more
* than it carries, and the tracking ceiling rose without bound: the loop then
* wound v2 to vss and stuck there (ss_cold, inp at 1.6 V, 120 pF, schematic).
* The cut lies about 145 mV below vdd at tt. At ff_hot this lvt device passes the
* 2.5 nA copy even with its gate at vdd, so there the copy is never cut, and the
* holds at 1.5 V to vdd still stay within 1.3 mV (extracted). A regular-Vt device
* cut it 0.52 V below vdd at ff_hot but left XM95 20 mV out of saturation at
* ss_cold, where the tracking ceiling then sat below M8's finger at rest (0.74).
XM96 nfx out nfc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends adfbamp_track
