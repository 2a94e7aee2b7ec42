.subckt adfbamp_fb vdd vss out inp v2 v1 vbn vf nr ramp vmid

* OUTER SENSE PAIR
* out against inp, both equal at DC, so the pair stays balanced at every corner.
* lvt, so its tail keeps 0.35 V at 0.9 V and the block outlasts stage 1 below
* the input range.
XM11 vdd out ftail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM12 nr inp ftail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAIL
* seven 0.5 uA units, so I_ref is 1.75 uA and the diode keeps current while M8
* doubles its current on a rising edge at ss_cold into 120 pF
XM13 ftail vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=2.32 as=2.32 pd=19.09 ps=19.09

* INNER SENSE
* two whole 1/1 fingers of the output device (1:50 together), drains on the reference
* side, so their current is subtracted from the diode (x about 0.6/1.75)
XM14 nr v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14B rd v2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light range only

* RANGE STEERING
* The heavy range turns XM14B away from nr by a steering pair on ramp against
* vmid. lvt, so the shared source stays above nr. 1 um long, because at 0.5 um
* the device that drains to vss took a larger share through its drain voltage.
XM34 nr ramp rd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM35 vss vmid rd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLACEMENT CURRENT
* A fixed current of XM14B's size goes into nr in the heavy range, so the DC
* current into nr holds. Its quarter unit is steered by an lvt pair on the same
* ramp against vmid, so it comes in as XM14B leaves, and in the light range it
* goes to vdd without the mirror. Steering the mirror's output to vss instead
* cost 0.52 uA in the light range. Switching the source by the pin would leave
* nr short from the pin's edge to the ramp's crossing, where XM14B returns
* (design review, finding 78). The mirror is lvt, so that pr stays above the
* pair's source at ff_hot.
XM38 pt vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter unit
XM36 pr ramp pt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM37 vdd vmid pt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM39 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM40 nr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=5.0 ps=5.0 $ 1.0 to 1.23 times XM14B's current

* REFERENCE DIODE AND 1:4 MIRROR
* lvt, which lifts nr by 0.4 V at ss_cold, so the pair stays saturated with inp up
* to 1.5 V. 1 um long, because at 0.5 um the mirror gained 1:6.3 from the drain
* voltage; still short, because this node's pole sits inside both Miller loops.
XM15 nr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 vf nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 vf nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 vf nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 vf nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOAD
* res_high_po like the bias resistor (48 um against its four 52 um segments), so vf
* and Af follow ratios; half of the first cut's two segments, which doubled the vf pole
XR1 vf vss vss sky130_fd_pr__res_high_po w=0.69 l=48

* MOSCAP
* gate on the high node v1, channel on the low node vf, so it stays inverted
XMC vf v1 vf vss sky130_fd_pr__nfet_01v8 w=11 l=10 nf=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends adfbamp_fb
