.subckt adfbamp_stage1 vdd vss inp inn v1 vbn hb nl

* INPUT PAIR
* 400 um2 a device for the flicker noise, 0.625 uA each. Its drains go to the
* diodes, not to v1, so the pair's gm sets the noise and B = 1/6 of it sets Gm1.
* A larger pair slowed the diode nodes (120/5 put 2.2 deg more lag on Gm1 at
* 250 kHz), and 80/10 lagged more than 80/5 at the same current.
XM1 na inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM2 nb inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* DIODES
* six fingers of the copies' 1/2, each on 265 kOhm of xhigh poly (0.17 V of
* degeneration at tt), so the diode's own noise is mostly the resistor's
XM3 na na sa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
XR3 sa vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XM4 nb nb sb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
XR4 sb vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=33

* DIVISION
* One finger against the diode's six, on six times its resistor, so the copy
* carries 1/6 of the pair current at the same 0.17 V. XM81 is the v1 side:
* vdd - v1 leaves it at least 139 mV of saturation spare (ff_hot) only because
* stage 2's M6 is 5/2; more degeneration here took it into triode.
XM81 v1 na s81 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR81A s81 r81_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR81B r81_1 r81_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR81C r81_2 r81_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR81D r81_3 r81_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR81E r81_4 r81_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR81F r81_5 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XM82 nt nb s82 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR82A s82 r82_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR82B r82_1 r82_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR82C r82_2 r82_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR82D r82_3 r82_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR82E r82_4 r82_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR82F r82_5 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
* 25 fF on each copy's source: the degeneration lets go above about 4 MHz, a
* lead that takes back most of the diode nodes' lag (Gm1 lags 6.2 deg at 250 kHz,
* ss_cold, against 7.8 without it)
XC81 vss s81 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5
XC82 vss s82 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5

* TURNAROUND
* 0.6 V of degeneration, where the room is (below v1), on 24 segments, which
* keeps the devices' own flicker and shot noise out. lvt, which lowers nt by
* about 0.15 V and gives XM82 the drain room that the supply rejection needs
* (XM82 at 2/2 regular-Vt sat 132 mV from triode at ss_hot); the lvt devices
* were also 10 nV/rtHz quieter there.
XM83 nt nt s83 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR83A s83 r83_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83B r83_1 r83_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83C r83_2 r83_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83D r83_3 r83_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83E r83_4 r83_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83F r83_5 r83_6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83G r83_6 r83_7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83H r83_7 r83_8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83I r83_8 r83_9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83J r83_9 r83_10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83K r83_10 r83_11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83L r83_11 r83_12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83M r83_12 r83_13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83N r83_13 r83_14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83O r83_14 r83_15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83P r83_15 r83_16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83Q r83_16 r83_17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83R r83_17 r83_18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83S r83_18 r83_19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83T r83_19 r83_20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83U r83_20 r83_21 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83V r83_21 r83_22 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83W r83_22 r83_23 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR83X r83_23 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XM84 v1 nt s84 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR84A s84 r84_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84B r84_1 r84_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84C r84_2 r84_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84D r84_3 r84_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84E r84_4 r84_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84F r84_5 r84_6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84G r84_6 r84_7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84H r84_7 r84_8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84I r84_8 r84_9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84J r84_9 r84_10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84K r84_10 r84_11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84L r84_11 r84_12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84M r84_12 r84_13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84N r84_13 r84_14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84O r84_14 r84_15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84P r84_15 r84_16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84Q r84_16 r84_17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84R r84_17 r84_18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84S r84_18 r84_19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84T r84_19 r84_20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84U r84_20 r84_21 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84V r84_21 r84_22 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84W r84_22 r84_23 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
XR84X r84_23 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=33
* Bypass of both sources alike, so the 1:1 ratio holds at every frequency: the
* 5.3 MOhm degeneration put the nt pole under 1 MHz, and above about 20 kHz the
* devices now run undegenerated.
XC83 vdd s83 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14
XC84 vdd s84 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14

* TAIL
* two and a half 0.5 uA units in the light range. The heavy range opens the
* switch and keeps the fixed segment (0.45 of the tail) alone, so Gm1 falls as
* before.
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ fixed segment
XM31 seg vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=2 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ switched segment
XM32 tail hb seg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while heavy is low

* LOW-INPUT RELEASE
* Below the input range two devices on vbn take the tail from the pair, so stage 1
* gives up before the feedback block does and the loop fails safe. XM25 joins
* XM2's side of the division, so its current reaches v1 through the turnaround
* and holds stage 2 on and the output low. XM26 starves the pair at the
* hand-back without pulling on v1. XM25 has the pair's W/L and XM26 four times
* it, as before the division: at a quarter of those the 1 ms supply ramp moved
* out by 370 mV against its net rise (ss_cold, 80 pF).
XM25 nb vbn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM26 nl vbn tail vss sky130_fd_pr__nfet_01v8 w=80 l=1.25 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ four times the W/L of XM25
XM27 nl nl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for stage 3's copy of the release current
.ends adfbamp_stage1
