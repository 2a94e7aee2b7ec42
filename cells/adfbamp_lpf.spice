.subckt adfbamp_lpf vss inp ni

* INPUT LOW-PASS
* inp reaches the stage-1 pair and the feedback block's pair only through this
* pole, one node that both pairs take, so the block's two inputs stay alike and
* the loop gain is the same as without it. The closed loop peaked by 1.71 dB at
* 871 kHz (ss_cold, 120 pF) through inp's path into the block; the pole sits
* between the loop's crossing near 230 kHz and that peak: 40 kOhm with the 10 kOhm
* source and 13.2 pF give 302 kHz.

* RESISTOR
* res_high_po like the bias resistor, two 31.5 um segments for 30 kOhm (29.6 kOhm
* at 31 um, tt). Its thermal noise is 22 nV/rtHz in series with the input.
XR1 inp r1 vss sky130_fd_pr__res_high_po w=0.69 l=31.5
XR2 r1 ni vss sky130_fd_pr__res_high_po w=0.69 l=31.5

* MOSCAP
* nfet, gate on ni and channel at vss, inverted over the input range above about
* 0.6 V; 22 fingers of 8/10 in two rows of 11, 13.2 pF at 0.9 V (tt, AC at 300 kHz).
* Fingers 8 um wide keep every gate within 5 um of the taps on both long sides.
XMC vss ni vss vss sky130_fd_pr__nfet_01v8 w=176 l=10 nf=22 ad=27.84 as=27.84 pd=198.96 ps=198.96
.ends adfbamp_lpf
