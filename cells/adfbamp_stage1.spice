.subckt adfbamp_stage1 vdd vss inp inn v1 vbn hb nl

* INPUT PAIR
* 400 um2 a device for the flicker noise, 0.75 uA each. The drains go to the
* diodes, not to v1, so the pair's gm sets the noise and B = 1/8 of it sets Gm1.
* L = 2.5: at 80/5 the pair's own lag rose with its gain above 1 MHz and cost
* 1.7 dB of gain margin at 80 pF.
XM1 na inp tail vss sky130_fd_pr__nfet_01v8 w=160 l=2.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XM2 nb inn tail vss sky130_fd_pr__nfet_01v8 w=160 l=2.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* DIODES
* eight fingers of the copies' 2/4, each diode on 227 um of high poly (0.17 V
* at tt), so the diode's own noise is mostly the resistor's
XM3 na na sa vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XR3_1 sa r3_1 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR3_4 r3_3 vdd vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XM4 nb nb sb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XR4_1 sb r4_1 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR4_2 r4_1 r4_2 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR4_3 r4_2 r4_3 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR4_4 r4_3 vdd vss sky130_fd_pr__res_high_po w=0.35 l=56.75

* DIVISION
* One finger against the diode's eight on eight times its resistor, so each copy
* carries 1/8 of its pair current at the same 0.17 V. XM81 is the v1 side, where
* vdd - v1 leaves it 129 mV of saturation spare at ff_hot with stage 2's M6 at
* 5/2; with 0.22 V of degeneration it came within 49 mV of triode. 2/4, because
* at 1/2 the copies' own flicker set 37 nV/rtHz each at ss_hot.
XM81 v1 na s81 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR81_1 s81 r81_1 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_2 r81_1 r81_2 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_3 r81_2 r81_3 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_4 r81_3 r81_4 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_5 r81_4 r81_5 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_6 r81_5 r81_6 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_7 r81_6 r81_7 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_8 r81_7 r81_8 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_9 r81_8 r81_9 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_10 r81_9 r81_10 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_11 r81_10 r81_11 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_12 r81_11 r81_12 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_13 r81_12 r81_13 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_14 r81_13 r81_14 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_15 r81_14 r81_15 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_16 r81_15 r81_16 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_17 r81_16 r81_17 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_18 r81_17 r81_18 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_19 r81_18 r81_19 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_20 r81_19 r81_20 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_21 r81_20 r81_21 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_22 r81_21 r81_22 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_23 r81_22 r81_23 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_24 r81_23 r81_24 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_25 r81_24 r81_25 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_26 r81_25 r81_26 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_27 r81_26 r81_27 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_28 r81_27 r81_28 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_29 r81_28 r81_29 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_30 r81_29 r81_30 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_31 r81_30 r81_31 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR81_32 r81_31 vdd vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XM82 nt nb s82 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR82_1 s82 r82_1 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_2 r82_1 r82_2 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_3 r82_2 r82_3 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_4 r82_3 r82_4 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_5 r82_4 r82_5 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_6 r82_5 r82_6 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_7 r82_6 r82_7 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_8 r82_7 r82_8 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_9 r82_8 r82_9 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_10 r82_9 r82_10 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_11 r82_10 r82_11 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_12 r82_11 r82_12 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_13 r82_12 r82_13 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_14 r82_13 r82_14 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_15 r82_14 r82_15 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_16 r82_15 r82_16 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_17 r82_16 r82_17 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_18 r82_17 r82_18 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_19 r82_18 r82_19 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_20 r82_19 r82_20 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_21 r82_20 r82_21 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_22 r82_21 r82_22 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_23 r82_22 r82_23 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_24 r82_23 r82_24 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_25 r82_24 r82_25 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_26 r82_25 r82_26 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_27 r82_26 r82_27 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_28 r82_27 r82_28 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_29 r82_28 r82_29 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_30 r82_29 r82_30 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_31 r82_30 r82_31 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR82_32 r82_31 vdd vss sky130_fd_pr__res_high_po w=0.35 l=56.75

* TURNAROUND
* lvt, on 0.4 V of degeneration where the room is (below v1). The lvt devices'
* flicker is a fraction of the regular nfet's (4 against 45 nV/rtHz at ss_hot at
* the same size), and their lower threshold keeps nt low enough for XM82's
* drain. XR84 is one segment longer than XR83 (1.5%), which centres the
* systematic offset of the light range over the corners.
XM83 nt nt s83 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR83_1 s83 r83_1 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_2 r83_1 r83_2 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_3 r83_2 r83_3 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_4 r83_3 r83_4 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_5 r83_4 r83_5 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_6 r83_5 r83_6 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_7 r83_6 r83_7 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_8 r83_7 r83_8 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_9 r83_8 r83_9 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_10 r83_9 r83_10 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_11 r83_10 r83_11 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_12 r83_11 r83_12 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_13 r83_12 r83_13 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_14 r83_13 r83_14 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_15 r83_14 r83_15 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_16 r83_15 r83_16 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_17 r83_16 r83_17 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_18 r83_17 r83_18 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_19 r83_18 r83_19 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_20 r83_19 r83_20 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_21 r83_20 r83_21 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_22 r83_21 r83_22 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_23 r83_22 r83_23 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_24 r83_23 r83_24 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_25 r83_24 r83_25 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_26 r83_25 r83_26 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_27 r83_26 r83_27 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_28 r83_27 r83_28 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_29 r83_28 r83_29 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_30 r83_29 r83_30 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_31 r83_30 r83_31 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_32 r83_31 r83_32 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_33 r83_32 r83_33 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_34 r83_33 r83_34 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_35 r83_34 r83_35 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_36 r83_35 r83_36 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_37 r83_36 r83_37 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_38 r83_37 r83_38 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_39 r83_38 r83_39 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_40 r83_39 r83_40 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_41 r83_40 r83_41 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_42 r83_41 r83_42 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_43 r83_42 r83_43 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_44 r83_43 r83_44 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_45 r83_44 r83_45 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_46 r83_45 r83_46 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_47 r83_46 r83_47 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_48 r83_47 r83_48 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_49 r83_48 r83_49 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_50 r83_49 r83_50 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_51 r83_50 r83_51 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_52 r83_51 r83_52 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_53 r83_52 r83_53 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_54 r83_53 r83_54 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_55 r83_54 r83_55 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_56 r83_55 r83_56 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_57 r83_56 r83_57 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_58 r83_57 r83_58 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_59 r83_58 r83_59 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_60 r83_59 r83_60 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_61 r83_60 r83_61 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_62 r83_61 r83_62 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_63 r83_62 r83_63 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_64 r83_63 r83_64 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_65 r83_64 r83_65 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR83_66 r83_65 vss vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XM84 v1 nt s84 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR84_1 s84 r84_1 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_2 r84_1 r84_2 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_3 r84_2 r84_3 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_4 r84_3 r84_4 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_5 r84_4 r84_5 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_6 r84_5 r84_6 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_7 r84_6 r84_7 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_8 r84_7 r84_8 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_9 r84_8 r84_9 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_10 r84_9 r84_10 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_11 r84_10 r84_11 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_12 r84_11 r84_12 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_13 r84_12 r84_13 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_14 r84_13 r84_14 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_15 r84_14 r84_15 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_16 r84_15 r84_16 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_17 r84_16 r84_17 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_18 r84_17 r84_18 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_19 r84_18 r84_19 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_20 r84_19 r84_20 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_21 r84_20 r84_21 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_22 r84_21 r84_22 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_23 r84_22 r84_23 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_24 r84_23 r84_24 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_25 r84_24 r84_25 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_26 r84_25 r84_26 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_27 r84_26 r84_27 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_28 r84_27 r84_28 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_29 r84_28 r84_29 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_30 r84_29 r84_30 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_31 r84_30 r84_31 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_32 r84_31 r84_32 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_33 r84_32 r84_33 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_34 r84_33 r84_34 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_35 r84_34 r84_35 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_36 r84_35 r84_36 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_37 r84_36 r84_37 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_38 r84_37 r84_38 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_39 r84_38 r84_39 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_40 r84_39 r84_40 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_41 r84_40 r84_41 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_42 r84_41 r84_42 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_43 r84_42 r84_43 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_44 r84_43 r84_44 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_45 r84_44 r84_45 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_46 r84_45 r84_46 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_47 r84_46 r84_47 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_48 r84_47 r84_48 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_49 r84_48 r84_49 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_50 r84_49 r84_50 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_51 r84_50 r84_51 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_52 r84_51 r84_52 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_53 r84_52 r84_53 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_54 r84_53 r84_54 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_55 r84_54 r84_55 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_56 r84_55 r84_56 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_57 r84_56 r84_57 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_58 r84_57 r84_58 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_59 r84_58 r84_59 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_60 r84_59 r84_60 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_61 r84_60 r84_61 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_62 r84_61 r84_62 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_63 r84_62 r84_63 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_64 r84_63 r84_64 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_65 r84_64 r84_65 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_66 r84_65 r84_66 vss sky130_fd_pr__res_high_po w=0.35 l=56.75
XR84_67 r84_66 vss vss sky130_fd_pr__res_high_po w=0.35 l=56.75
* Bypass of both sources alike, so the 1:1 ratio holds at every frequency: above
* about 10 kHz the turnaround runs undegenerated, which keeps the nt pole near
* 10 MHz.
XC83 vdd s83 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14
XC84 vdd s84 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14

* TAIL
* three 0.5 uA units in the light range. The heavy range opens the switch and
* keeps the fixed segment alone, 0.483 of the tail, near the 0.1 uA that stage 1
* put into v1 in the heavy range before the division. The rising clamp's timer
* counts that current against its leak, and at 0.45 it left the raise off and a
* 0 V hold took 26.5 us to return (ff_cold, 1 nF). At 0.51 the range proof's
* bandwidth ratio reached 0.760 in 2 of 30 seeds at ss_cold (extracted, against
* the benches' 0.75), and 0.483 takes the worst of those seeds on the schematic
* from 0.728 to 0.687.
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ fixed segment
XM31 seg vbn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=2 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ switched segment
XM32 tail hb seg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while heavy is low

* LOW-INPUT RELEASE
* Below the input range two devices on vbn take the tail from the pair, so stage 1
* gives up before the feedback block does and the loop fails safe. XM25 joins
* XM2's side of the division, so its current reaches v1 through the turnaround
* and holds stage 2 on and the output low. XM26 starves the pair at the
* hand-back without pulling on v1. XM25 has the pair's W/L and XM26 four times
* it, as before the division; at a quarter of those the 1 ms supply ramp moved
* out by 452 mV against its net rise (ss_cold, 80 pF).
XM25 nb vbn tail vss sky130_fd_pr__nfet_01v8 w=80 l=1.25 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM26 nl vbn tail vss sky130_fd_pr__nfet_01v8 w=320 l=1.25 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 $ four times the W/L of XM25, 5 um fingers for the taps
XM27 nl nl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for stage 3's copy of the release current
.ends adfbamp_stage1
