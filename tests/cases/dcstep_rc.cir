* DC load steps into a 2.5 Ohm source with 1 uF, out at rest 0.3 mV above inp: 20 uA drawn, then 120 uA pushed
vinp inp 0 0.9
vsrc src 0 0.9003
rsrc src out 2.5
cl out 0 1u
vload out nload 0
iload nload 0 dc 0 pwl(0 0 20u 0 21u 20u 100u 20u 101u 0 120u 0 121u -120u)

.control
set wr_singlescale
set wr_vecnames
tran 20n 200u 0 200n
let vin = v(inp)
let iload = i(vload)
wrdata dcstep_rc.txt vin out iload
.endc
.end
