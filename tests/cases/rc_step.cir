* first-order step response, 2 us time constant, 1 us input ramps at 10 us and 60 us
vsrc src 0 pwl(0 0.8 10u 0.8 11u 1.0 60u 1.0 61u 0.8)
r1 src out 2k
c1 out 0 1n
evf vf 0 out 0 1
vgate vgc 0 dc 0.3
rnr vgc nr 300k
vnr nr 0 0
vclamp clamp 0 pwl(0 -0.3 10u -0.3 10.5u 0.04 11.5u 0.04 12u -0.3)

.control
set wr_singlescale
set wr_vecnames
tran 20n 110u 0 100n
let vin = v(src)
let out = v(out)
let vf = v(vf)
let vgc = v(vgc)
let inr = i(vnr)
let icl = v(clamp)/1e6
wrdata rc_step.txt vin out vf vgc inr icl
.endc
.end
