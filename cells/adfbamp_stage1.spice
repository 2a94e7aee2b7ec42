.subckt adfbamp_stage1 vdd vss inp inn v1 vbn hb nl

* INPUT PAIR
* 25 um2 each for the offset budget, deep weak inversion at 0.25 uA
XM1 nd inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 v1 inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
* lvt, 50 um2 for matching. The width sets the diode's drop against stage 2's, so
* the two ranges' systematic offsets sit either side of zero: at 30 um the heavy
* range's halved current left the diode 41 mV short of v1 at ff_hot and out
* 1.3 mV high, at 20 um both ranges read -0.64 to +0.50 mV over corners.
XM3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 v1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAIL
* Half a 0.5 uA unit in the light range, so gm1 came down with the feedback block's
* gain and GBW held. The heavy range opens the switch and keeps the fixed segment
* alone, so gm1 falls to 0.45 times in weak inversion.
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=4 ad=0.22 as=0.22 pd=2.12 ps=2.12 $ fixed segment
XM31 seg vbn vss vss sky130_fd_pr__nfet_01v8 w=0.93 l=4 ad=0.27 as=0.27 pd=2.44 ps=2.44 $ switched segment
XM32 tail hb seg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while heavy is low

* LOW-INPUT RELEASE
* Below the input range two devices on vbn take the tail from the pair, so stage 1
* gives up before the feedback block does and the loop fails safe. The one on v1
* then holds stage 2 on and the output low. The one on vdd starves the pair at
* the hand-back without pulling on v1, which keeps the hand-back gentle on a slow
* power-up. Both are off by 170 mV of gate at the bottom of the input range.
XM25 v1 vbn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as one pair device, 0.3 mV of offset at 0.8 V
XM26 nl vbn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1.25 nf=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four times the W/L of XM25
XM27 nl nl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for stage 3's copy of the release current
.ends adfbamp_stage1
