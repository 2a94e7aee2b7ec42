adfbamp input offset from power-up, inp at vin through 10 kOhm
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 vin=0.9

* SUPPLY RAMP AND SOURCE
vdd vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 {vin}
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 100p

.save v(inp) v(out) v(xdut.xcore.v1) v(xdut.xcore.vf)

.control
tran 50n 40u 0 100n

* QUIET END
let error = v(out) - v(inp)
meas tran offset avg error from=36u to=40u
meas tran v1 avg v(xdut.xcore.v1) from=36u to=40u
meas tran vf avg v(xdut.xcore.vf) from=36u to=40u

let offset_mv = 1000*offset
let v1_mv = 1000*v1
let vf_mv = 1000*vf
echo "offset_mv = $&offset_mv"
echo "v1_mv = $&v1_mv"
echo "vf_mv = $&vf_mv"
.endc
.end
