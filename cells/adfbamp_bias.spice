.subckt adfbamp_bias vdd vss ibias

* BETA MULTIPLIER
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit, W/L 10 puts 0.5 uA in weak inversion, 40 um2 for matching
xn2a vp vn vr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ K = 4 as four units, each with its own mismatch
xn2b vp vn vr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2c vp vn vr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2d vp vn vr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1 vr r1 vss sky130_fd_pr__res_high_po w=0.69 l=52 $ four 52 um segments, 100 kOhm sets 0.5 uA a branch
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=52
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=52
xr4 r3 vss vss sky130_fd_pr__res_high_po w=0.69 l=52
* The lvt threshold mismatches about three times as much as the nfet's per area, so
* the mirror is 12/12. At 8/8 it set 1.1 uA of the supply's sigma, and at 16/16 its
* gate area on vp slowed the start-up at ss_hot from 11.4 to 16 us.
xp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt, so the loop reaches full current by vdd 0.92 V, before stage 3 can drive
xp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OUTPUT
xp3a ibias vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two mirror units, 1 uA from the 0.5 uA branches
xp3b ibias vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* START-UP
* The pull-up gates sit on vss, not on vn, because their gate area on vn couples
* the supply ramp into vn and holds the sense device on before the loop runs.
* xs6 mirrors the pull-up current from the diode xs7, so the start-up can never
* drag vp by more than four times that current. With xs6 driven straight from vst
* it took 20 to 35 uA and the bias delivered 15 to 36 uA for about 100 ns.
*
* Bias running: xs5, three times xn1's width on vn, against the six pull-ups, which
* must conduct without the bias. With vst held at 0.25 V, the start-up bench's off
* level, xs5 sinks 3.6 times the pull-ups' 0.33 uA at ff_cold (3.5 in the worst of
* 30 seeds), 7.2 at ff_hot (7.0), 7.7 at tt (7.4), 10.8 at ss_cold (10.3) and 14.6
* at ss_hot (14.1).
xs1 vm1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so the start-up runs by vdd 0.9 V, 100 to 330 nA over corners
xs2 vm2 vss vm1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 vm3 vss vm2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 vm4 vss vm3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 vm5 vss vm4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs9 vst vss vm5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 vst vn vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ six 10/2 fingers of xn1's kind
xs7 vst vst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 vp vst vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.4 ps=3.4 $ start-up device, 1:4 from xs7
.ends adfbamp_bias
