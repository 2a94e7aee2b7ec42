* Stages 2 and 3 with a known class-AB law, held at the operating point of the tests
* M8 follows the EKV law of tests/cases/model_classab_header.spice: with v2 at 0.76 V
* it carries iq = 16 uA ln(1 + e)^2 = 27.59 uA at a gm of 307.2 uS. Every other
* current is a straight line in M8's current i8, so that each constant reads back
* exactly.
.param iq8 = {16u*ln(1 + exp(1))*ln(1 + exp(1))}

* Stage 2: v2 = 0.76 V - 42 (v1 - 1.4 V), and the rising clamp draws 11 nA a uA
* of i8 from v1 past 50 uA, or past 86 uA once the raise is complete. The raise
* needs heavy and nu high and comes in between 0.475 and 0.725 V of the timer
* nt, a tenth of it at 0.5 V and nine tenths at 0.7 V. The timer charges 0.3 pF
* with the clamp's draw against a 76 nA leak up to 1.6 V.
.subckt adfbamp_stage2 vdd vss v1 v2 vbn gh heavy nu nv
vref ref 0 1.4
vlevel level 0 0.76
g2 v2 level v1 ref 30u
r2 v2 level 1.4meg
c2 v2 0 500f
brise v1 0 i = 11m*max(16u*pow(ln(1 + exp((v(vdd) - v(v2) - 0.94)/0.1)), 2)
+ - 50u - 36u*u(v(heavy) - 0.9)*u(v(nu) - 0.9)*min(max(0.1 + 4*(v(nt) - 0.5), 0), 1), 0)
bnt 0 nt i = 11m*max(16u*pow(ln(1 + exp((v(vdd) - v(v2) - 0.94)/0.1)), 2)
+ - 50u - 36u*u(v(heavy) - 0.9)*u(v(nu) - 0.9)*min(max(0.1 + 4*(v(nt) - 0.5), 0), 1), 0) - 76n
bstop nt 0 i = 1m*(max(v(nt) - 1.6, 0) - max(-v(nt), 0))
cnt nt 0 0.3p
.ends adfbamp_stage2

* Stage 3: the sink is iq + 0.6 (iq - i8), no lower than 8 uA, and below a knee at
* 12 uA a boost adds (200 uA - 1.6 iq) (1 - i8 / 12 uA), so that it peaks at 200 uA
* with M8 off. Below 11.5 uA the falling clamp feeds 0.36 uA (1 - i8 / 11.5 uA) into
* v1, and below the knee 0.8 uA (1 - i8 / 12 uA) is pulled from v2.
.subckt adfbamp_stage3 vdd vss v2 out vbn gh v1 nl nu heavy
xm8 out v2 vdd vdd pekv
bsink out 0 i = max(iq8 + 0.6*(iq8 - 16u*pow(ln(1 + exp((v(vdd) - v(v2) - 0.94)/0.1)), 2)), 8u)
+ + (200u - 1.6*iq8)*max(1 - 16u*pow(ln(1 + exp((v(vdd) - v(v2) - 0.94)/0.1)), 2)/12u, 0)
bfeed 0 v1 i = 0.36u*max(1 - 16u*pow(ln(1 + exp((v(vdd) - v(v2) - 0.94)/0.1)), 2)/11.5u, 0)
bpull v2 0 i = 0.8u*max(1 - 16u*pow(ln(1 + exp((v(vdd) - v(v2) - 0.94)/0.1)), 2)/12u, 0)
.ends adfbamp_stage3
