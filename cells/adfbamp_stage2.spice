.subckt adfbamp_stage2 vdd vss v1 v2 vbn gh heavy nu nv

* COMMON SOURCE
* lvt, so its source-gate drop keeps v1 high enough at ss_cold for the MOSCAP, and
* only 5/2, so that it leaves stage 1's v1-side copy XM81 its degeneration and
* saturation at ff_hot (vdd - v1 is 0.47 V there against 0.17 V at 80/1)
XM6 v2 v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SINK
* three 0.5 uA units, so gm6 over the v2 capacitance places the local loop's crossing
* well below the vf pole
XM7 v2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ANTI-WINDUP CLAMP
* While the output slews down, M8 is off and stage 1 would wind v1 down to its
* tail, so recovery took as long as the slew and the loop limit-cycled at 120 pF.
* XM20 copies about a tenth of XM6's current against one unit (0.5 uA); past
* several times the quiescent current, nc rises and XM24 feeds v1, holding v1
* below its operating point. A 0.42 um copy carries more than its W/L says, so
* XM20 is 4.3 um long against XM6's 2 (ratio 10.2 at ff_cold, op bench). In normal operation nc sits near ground, so
* XM24 is off and does not load v1.
XM20 nc v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 gi nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 gi gi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 v1 gi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RISING CLAMP
* While out slews up from far below inp, stage 1 winds v1 up to vdd and M8 turns
* fully on. Past 67 uA in M8 the class-AB control's replica takes its whole
* reference, past 175 uA the feedback block's replica takes its whole tail and vf
* sits at 0, and M8 then stayed on for microseconds after out passed inp. One finger
* of M8 (1:100) is compared with 0.7 of a unit, and about a fifth of the excess
* past 35 uA is mirrored out of v1. At 50 uA, with XM6 at 5/2, out overshot the
* end of its slew at the hand-back of a 1 ms supply ramp and then moved back
* 16 mV (tt, 80 pF); at 40 uA the drawn buffer still moved back 27 mV at
* ff_hot. With XM6 at 5/2 the whole excess made the clamp
* limit-cycle by 14 mV with inp held at 1.6 V (ss_cold, 120 pF), and four times
* it did so before with XM6 at 80/1. In normal operation nm sits near ground and XM50 is off.
XM48 nm v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM49 nm vbn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 0.7 of a unit
XM51 nm nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM50 nv nm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a fifth of XM51, through the tracking ceiling's XM50B

* In the heavy range a further 0.75 of a unit joins XM49 once the clamp has held
* M8 at the ceiling for several microseconds, so a hold's return into 1 nF slews
* faster (16.9 us at most on the schematic, against 23 us at the light ceiling).
* The timer lets a 200 mV edge finish at the light ceiling, because a raise at once took its rising overshoot into
* 330 pF to 23 mV, and a 13 nA leak left nt settling for 37 us after a slew. The raise stays off through power-up and brown-out, until the supply
* detector reads the supply in range.
XM53 nm heavy nm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM58 nm1 nu nm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM59 nm3 nt nm2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM55 nm2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Timer: the clamp's excess charges 0.3 pF against a 52 nA leak. While the heavy
* range's stage 1 slews the excess is about its tail, 1.42 (ff_cold) to 1.74
* (ss_cold) times the leak (1.17 in the worst of 30 seeds, ff_cold), so the raise
* waits several microseconds and lets go within about 10 us.
XMT3 ntp nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8 ntp ntp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT9 nt ntp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 nt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT7 vss nt vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* START-UP AND DROP-OUT HOLD
* While nh is high, XM43 holds v2 at vdd and XM52 pulls v1 down onto the anti-windup
* clamp, so M8 stays off and stage 1 takes v1 from there once nh falls. nh is high
* while vbn is low (bias starting) and while M8 at full gate drive could not carry
* 100 uA (a brown-out). Otherwise v1 wound up to vdd and v2 to 0 during the dip,
* and M8 came back fully on with the supply.
*
* Bias running: the pull-ups must conduct without the bias, so they cannot be vbn
* units, and XM41 is two whole units against them. With nh held at 0.3 V, below
* XM52's turn-on, XM41 sinks 3.6 times the pull-ups' 0.224 uA at ff_cold (3.4 in
* the worst of 30 seeds), 6.3 at ff_hot (6.0), 7.2 at tt (6.8), 9.8 at ss_cold
* (9.3) and 12.6 at ss_hot (12.0). The hold therefore lets go once the bias
* reaches about 28% of its final current at ff_cold and 8 to 10% at ss.
XM40 nh1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, 0.135 uA at tt
XM45 nh2 vss nh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM46 nh3 vss nh2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM47 nh vss nh3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM41 nh vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units

* Supply too low: with nd held 0.3 V below vdd, before XM62 turns on, XM60 carries
* 10.5 times the half unit of XM61 and XM61B at ss_hot (10.0 in 30 seeds) and 13
* to 25 times at the other corners, and nd falls through half the supply, with nh
* rising at once, only at 1.00 (ff_hot) to 1.09 V (ss_cold). At 0.9 V, the bottom
* of the brown-out bench, XM62 beats XM41 with nh at half the supply 4.8 times at
* ss_cold (4.2 in 30 seeds) and 5.2 to 9.9 times at the other corners. Both sides
* are half of the first pair's (a 0.5/1 against one unit), which saves 0.25 uA
* and moves the fall within 23 mV.
XM60 nd vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ half a finger of M8 at full gate drive, twice as long
XM61 nd vbn nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, half a unit, so nd falls below 100 uA in M8
XM61B nd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM62 nh nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so it still switches at 0.9 V of supply

* Supply in range: a 0.42/20 pfet at full gate drive against 0.4 of a unit, so nu
* rises between about 1.38 V (ff_hot) and 1.49 V (ss_cold). With nu at half the
* supply XM56 beats XM57 1.66 (ss_hot) to 4.76 (ff_cold) times at 1.62 V (1.46 in
* the worst of 30 seeds, ss_hot), and XM57 beats XM56 2.29 to 2.86 times at 1.2 V
* (1.91 in 30 seeds, ss_cold). It ends the power-up state of stage 3 and of the
* heavy range's ceiling.
XM56 nu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM57 nu vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* Hold outputs
XM42 gh nh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM44 gh nh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM43 v2 gh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM52 v1 nh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends adfbamp_stage2
