adfbamp input offset at the operating point in the heavy range, inp at vin through 10 kOhm into cload
.options num_threads=1
* The offset is a few mV read off a node near 0.9 V: Newton is held to 1e-5 of
* the node voltages, as at ngspice's 1e-3 it stopped up to 66 uV from the point
* (tt, 0.8 V, seed 13).
.options reltol=1e-5
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=1 vin=0.9 cload=1n

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vsrc src 0 {vin}
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
* vinj closes the loop at 0 V and carries the test signal of the proof
vinj inn out dc 0 ac 0
xdut vdd 0 inp inn out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

.control
set wr_singlescale
set wr_vecnames
op

* BUFFER CHECK
* As in benches/offset.sp: the operating point is refused unless the bias
* generator runs at n UT ln(K) and out holds inp within 100 mV.
let error = v(out) - v(inp)
let v1 = v(xdut.xcore.v1)
let vf = v(xdut.xcore.vf)
let vres = v(xdut.xbias.vr)
let thermal = 1.380649e-23*(@rsrc[temp] + 273.15)/1.602176634e-19
let r_ut = vres/thermal
if abs(error) > 0.1 or r_ut < 1.5 or r_ut > 2.5
  echo "error: operating point is not the buffer's: out - inp is $&error V, the bias at $&r_ut UT"
  quit 1
end
echo "point error v1 vf" > offset.txt
echo "0 $&error $&v1 $&vf" >> offset.txt

* RANGE PROOF
* Loop gain through vinj with heavy as given, then with heavy low. The
* closed-loop bandwidth would not do, because the feedforward from inp peaks it
* differently in each range.
alter @vinj[acmag] = 1
ac dec 20 10m 100Meg
let t = -v(out)/v(inn)
wrdata loop.txt t
alter @eheavy[gain] = 0
ac dec 20 10m 100Meg
let t = -v(out)/v(inn)
wrdata loop_low.txt t
.endc
.end
