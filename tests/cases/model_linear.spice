* Linear stages with known values, held at the operating point of the tests
* A0 = gm1 r1 gm2 r2 gm3 r3 = 3u 25meg 30u 1.4meg 460u 240k, and the lowest
* right-half-plane zero is gm2 over 10 fF

* Stage 1 puts at most 0.24 uA into v1 and takes at most 0.18 uA from it, each side
* a tanh of 3 uS, while its tail draws six times the larger from vdd to vss.
.subckt adfbamp_stage1 vdd vss inp inn v1 vbn hb nl
b1 0 v1 i = v(inp, inn) > 0 ? 0.24e-6 * tanh(12.5 * v(inp, inn))
+ : 0.18e-6 * tanh(16.6666667 * v(inp, inn))
r1 v1 0 25meg
c1 v1 0 100f
itail vdd vss 1.44u
.ends adfbamp_stage1

* v2 sits at 0.76 V with v1 at 1.4 V. Past 50 uA of stage-3 current the rising
* clamp sinks ten times the excess from v1, and below 1.34 V the anti-windup clamp
* sources 10 uA a volt into v1; both are off at the operating point.
.subckt adfbamp_stage2 vdd vss v1 v2 vbn gh heavy nu nv
vref ref 0 1.4
vlevel level 0 0.76
g2 v2 level v1 ref 30u
r2 v2 level 1.4meg
c2 v2 0 500f
cgd v1 v2 10f
brise v1 0 i = 10*max(0, 460u*(0.76 - v(v2)) - 50u)
bwind 0 v1 i = 10u*max(0, 1.34 - v(v1))
.ends adfbamp_stage2

* The tracking ceiling's block loads no loop node.
.subckt adfbamp_track vdd vss v1 v2 out nv
rnv nv vss 1g
.ends adfbamp_track

* Driven up by stage 1's 0.24 uA, stage 3 delivers 50.024 uA against the rising clamp
* (v1 at 1.40259 V). Pulled down by its 0.18 uA, it sinks 478.4 uA with v1 on the
* anti-windup clamp at 1.322 V, where v2 is past 1.8 V and the stage's current stops.
.subckt adfbamp_stage3 vdd vss v2 out vbn gh v1 nl nu heavy
vhalf half 0 0.9
b3 out 0 i = 460u*(min(max(v(v2), 0), 1.8) - 0.76)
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
