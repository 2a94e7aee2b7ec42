adfbamp supply stepped across its whole range in 1 us and back, inp at 0.9 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=120p
.param vother={vdd < 1.8 ? 1.98 : 1.62}

* SUPPLY
* From the operating point at the corner's supply to the other end of the
* 1.62 to 1.98 V range at 10 us, and back at 40 us, each in 1 us
vdd vdd 0 pwl(0 {vdd} 10u {vdd} 11u {vother} 40u {vother} 41u {vdd})

* SOURCE
vsrc src 0 0.9
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

.save v(vdd) v(inp) v(out)

.control
tran 20n 70u 0 50n
let error = v(out) - v(inp)

* EXCURSIONS
* Each edge's window runs from the edge to the next, and out - inp is taken
* against its mean over the microsecond before the first edge.
meas tran before avg error from=9u to=10u
meas tran first_max max error from=10u to=40u
meas tran first_min min error from=10u to=40u
meas tran second_max max error from=40u to=70u
meas tran second_min min error from=40u to=70u
meas tran last avg error from=69u to=70u
let first_up_mv = 1000*(first_max - before)
let first_down_mv = 1000*(first_min - before)
let second_up_mv = 1000*(second_max - before)
let second_down_mv = 1000*(second_min - before)
let end_shift_mv = 1000*(last - before)
echo "first_up_mv = $&first_up_mv"
echo "first_down_mv = $&first_down_mv"
echo "second_up_mv = $&second_up_mv"
echo "second_down_mv = $&second_down_mv"
echo "end_shift_mv = $&end_shift_mv"
.endc
.end
