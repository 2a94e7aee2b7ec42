adfbamp supply rejection, AC on vdd, inp at 0.9 V through 10 kOhm into 100 pF
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0

vdd vdd 0 dc {vdd} ac 1
vsrc src 0 0.9
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 100p

.control
op

* BUFFER CHECK
let out_dc_mv = 1000*(v(out) - v(inp))
let vres_mv = 1000*v(xdut.xbias.vr)
let thermal_mv = 1000*1.380649e-23*(@rsrc[temp] + 273.15)/1.602176634e-19
let r_ut = vres_mv/thermal_mv
echo "out_dc_mv = $&out_dc_mv"
echo "vres_mv = $&vres_mv"
if abs(out_dc_mv) > 20 or r_ut < 1.5 or r_ut > 2.5
  echo "error: operating point is not the buffer's"
  quit 1
end

* REJECTION
ac dec 1 10m 1k
if abs(real(frequency[0])/10m - 1) > 1e-6 or abs(real(frequency[5])/1k - 1) > 1e-6
  echo "error: no AC point at 10 mHz or 1 kHz"
  quit 1
end
let rejection = -db(v(out)/v(vdd))
let psrr_db = rejection[0]
let psrr_1k_db = rejection[5]

* dc_db is the figure that the psrr row reads
let dc_db = psrr_db
echo "psrr_db = $&psrr_db"
echo "dc_db = $&dc_db"
echo "psrr_1k_db = $&psrr_1k_db"
.endc
.end
