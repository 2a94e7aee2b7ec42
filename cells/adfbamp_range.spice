.subckt adfbamp_range vdd vss vbn heavy hb ramp vmid

* INPUT
* An open pin is pulled to vss once the bias runs, which selects the light range.
* XM41, an eighth of a unit by W/L, is the only current on the pin inside the block
* (the kit's models give the inverter's gates no current, and XM41's drain junction
* leaks about 1 pA to vss at ff_hot). With the pin held at 0.6 V, below the
* inverter's threshold (0.66 V at ss_cold to 0.83 V at ff_hot), XM41 sinks 53 nA at
* ss_cold (45 nA in the worst of 30 seeds) up to 115 nA at ff_hot, so an open pin
* stays low against up to 18 nA of leakage from outside the block with 2.5 times to
* spare. A driver that holds the pin at vdd supplies that current.
XM41 heavy vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-down
XM42 hb heavy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM43 hb heavy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* MID LEVEL
* An lvt drop like the reference diode's, then one steering device's drop at its
* current density, so the steering sources sit about 0.15 V above nr at the crossing.
XM44 mid1 mid1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM45 vmid vmid mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.33 l=0.5 ad=0.39 as=0.39 pd=3.24 ps=3.24
XM46 vmid vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

* RAMP
* About 30 nA into 1 pF, so the steered currents move in about 5 us. The clamps
* hold the ramp near vmid on both sides, so the steering starts a few us after the
* pin moves in either direction.
XM47 bp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM48 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM49 up bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM50 ramp hb up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM51 ramp hb down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM52 down vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM53 vss ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ramp capacitor, inverted above vmid - 0.2 V

* CLAMPS
* XM55 is wide, so the light range's ramp settles 0.35 to 0.45 V below vmid.
* XM54 is one short finger, so the heavy range's ramp settles 0.24 (ff_hot) to
* 0.65 V (ss_cold) above vmid (op bench), 0.21 V in the worst of 30 seeds
* (row range_side_heavy, extracted), and each steering pair of the feedback
* block gives at least 98.7% of its current to the side that heavy selects. As
* four 2.5/0.5 fingers it passed the ramp's 30 nA 7 mV above vmid at ff_hot,
* where the steered finger split 130/206 nA.
XM54 vss vmid ramp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM55 vdd vmid ramp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends adfbamp_range
