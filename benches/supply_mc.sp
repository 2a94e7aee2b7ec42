adfbamp supply current at rest from the operating point, inp at 0.9 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p
.csparam heavy_range={heavy}

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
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

.save v(inp) v(out) i(vdd) v(xdut.xbias.vr) v(xdut.xcore.ramp) v(xdut.xcore.vmid)

.control
tran 20n 5u 0 50n

* STATE CHECK
* A failed operating point falls back to a transient one and can leave the
* self-biased loops anywhere, so the run is refused unless the bias generator
* ends at n UT ln(K) and the range block's ramp sits on the side of vmid that
* heavy selects, 20 mV past it. The ramp's own distance past vmid is printed for
* the range rows. The measurement script refuses an out that does not follow
* inp. Both figures start at failing values, because a let whose vector is
* missing keeps the old value.
let bias_ut = 0
let range_side_mv = -1000
let last = length(time) - 1
let thermal = 1.380649e-23*(@rsrc[temp] + 273.15)/1.602176634e-19
let bias_ut = v(xdut.xbias.vr)[last]/thermal
let range_side_mv = 1000*(v(xdut.xcore.ramp)[last] - v(xdut.xcore.vmid)[last])*(2*heavy_range - 1)
echo "bias_ut = $&bias_ut"
echo "range_side_mv = $&range_side_mv"
if bias_ut < 1.5 or bias_ut > 2.5
  echo "error: the bias ends at $&bias_ut UT, so the run is not at the buffer's operating point"
  quit 1
end
if range_side_mv < 20
  echo "error: ramp ends $&range_side_mv mV from vmid on the side that heavy selects"
  quit 1
end

let vin = v(inp)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply_mc.txt vin out idd
.endc
.end
