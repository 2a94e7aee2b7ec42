* SENSE COPIES
* A kit device of the same size as the buffer's, outside it, with every terminal
* driven by a unity E source from the buffer's node. The inputs of the E sources
* draw nothing, so the buffer is not loaded, and the copy's current stays out of
* i(vdd). vd in the drain reads the current, positive as the pfet sources it. An
* extracted core voids the run on any @m probe, so device currents come from here.
* The copy has no mismatch of its own, so under mismatch samples it reads the nominal device at the buffer's voltages.

* nr diode XM15 of the feedback block
.subckt adfbamp_sense_nr vdd nr mismatch_factor=0
esource s 0 vdd 0 1
egate g 0 nr 0 1
edrain dc 0 nr 0 1
vd d dc 0
xcopy d g s s sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends adfbamp_sense_nr

* output device M8 of stage 3
.subckt adfbamp_sense_m8 vdd v2 out mismatch_factor=0
esource s 0 vdd 0 1
egate g 0 v2 0 1
edrain dc 0 out 0 1
vd d dc 0
xcopy d g s s sky130_fd_pr__pfet_01v8 w=100 l=1 nf=100 ad=14.5 as=14.645 pd=158 ps=159.58
.ends adfbamp_sense_m8

* rising clamp of stage 2: one finger of M8 (XM48) less one vbn unit (XM49), both
* drains at 0.45 V, where nm sits while the clamp conducts. vd reads the finger
* and vu the unit, and their difference is the excess that the clamp takes out of
* v1, negative while it is off.
.subckt adfbamp_sense_clamp vdd v2 vbn mismatch_factor=0
esource s 0 vdd 0 1
egate g 0 v2 0 1
ebias b 0 vbn 0 1
vn n 0 0.45
vd d n 0
vu n u 0
xfinger d g s s sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit u b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends adfbamp_sense_clamp

* dead zones of stage 3: a 0.42/8 finger on vbn (XMQ), 1.05/8 (XMD) or four 0.6/2
* fingers (XM77), drain at 0.3 V, about where the diode XM66, XMG or XM78 takes
* over, so vd reads the reach of the dead zone while the device in the buffer
* sits in triode
.subckt adfbamp_sense_deadzone vbn w=0.42 l=8 nf=1 mismatch_factor=0
egate g 0 vbn 0 1
vn n 0 0.3
vd n d 0
xcopy d g 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends adfbamp_sense_deadzone

* tracking ceiling's copy XM94 of adfbamp_track, its drain at 0.45 V, where nmt
* sits while the tracking comparator conducts, so vd reads its capacity while the
* device in the buffer sits in triode at rest
.subckt adfbamp_sense_track nfx mismatch_factor=0
egate g 0 nfx 0 1
vn n 0 0.45
vd n d 0
xcopy d g 0 0 sky130_fd_pr__nfet_01v8 w=62 l=2 nf=62 ad=8.99 as=9.28 pd=97.98 ps=101.14
.ends adfbamp_sense_track
