adfbamp power-up by a supply ramp over tramp, inp at vdd/2 through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.include $ROOT/benches/sense.spice
.param heavy=0 cload=120p tramp=1m
.csparam tramp={tramp}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* SOURCE
* Two 20 kOhm resistors, 10 kOhm seen from inp, on a copy of the ramp so that
* their current stays out of the buffer's supply current.
vdiv div 0 pwl(0 0 {tramp} {vdd})
rtop div inp 20k
rbottom inp 0 20k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 {cload}

* M8 COPY
xsm8 vdd xdut.xcore.v2 out adfbamp_sense_m8

.save v(vdd) v(inp) v(out) i(vdd) i(v.xsm8.vd)

.control
* The hold lets go part-way up the ramp and out slews to inp within about 4 us,
* so the hand-back at the end of that slew needs steps of 50 ns. At 200 ns the
* trapezoidal steps rang through it, and the excess at ss_cold into 80 pF read
* 18.6 mV against 11.7 at 50 ns and 11.3 at 25 ns.
let stop = tramp + 100u
let largest = 50n
if tramp/100 < largest
  let largest = tramp/100
end
tran $&largest $&stop 0 $&largest
let supply = v(vdd)
let vin = v(inp)
let idd = -i(vdd)
let im8 = i(v.xsm8.vd)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt supply vin out idd im8
.endc
.end
