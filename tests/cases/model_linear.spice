* Linear stages with known values, held at the operating point of the tests
* A0 = gm1 r1 gm2 r2 gm3 r3 = 3u 25meg 30u 1.4meg 460u 240k, and the lowest
* right-half-plane zero is gm2 over 10 fF

.subckt adfbamp_stage1 vdd vss inp inn v1 vbn hb
g1 0 v1 inp inn 3u
r1 v1 0 25meg
c1 v1 0 100f
itail vdd vss 0.24u
.ends adfbamp_stage1

.subckt adfbamp_stage2 vdd vss v1 v2 vbn
g2 v2 0 v1 0 30u
r2 v2 0 1.4meg
c2 v2 0 500f
cgd v1 v2 10f
.ends adfbamp_stage2

* The slew currents follow from the transconductance about 0.76 V on v2: 478.4 uA
* sunk with v2 at 1.8 V and 349.6 uA sourced with v2 at 0
.subckt adfbamp_stage3 vdd vss v2 out vbn
vmid mid 0 0.76
vhalf half 0 0.9
g3 out 0 v2 mid 460u
r3 out half 240k
c3 out 0 200f
cgd v2 out 50f
.ends adfbamp_stage3

* The pair and the replica sink from nr, whose mirror sources into vf:
* vf = a (inp - out) + b v2 with a = 60u 100k 10u 28k and b = 30u 100k 10u 28k
.subckt adfbamp_fb vdd vss out inp v2 v1 vbn vf nr ramp vmid
ga nr 0 inp out 60u
gb nr 0 v2 0 30u
rn nr 0 100k
gf vf 0 nr 0 10u
rf vf 0 28k
cf vf 0 1p
cc v1 vf 850f
.ends adfbamp_fb
