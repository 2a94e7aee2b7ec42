adfbamp supply rejection, AC on vdd, inp at 0.9 V through 10 kOhm into 100 pF
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice

vdd vdd 0 dc {vdd} ac 1
vsrc src 0 0.9
rsrc src inp 10k
xdut vdd 0 inp out out adfbamp
cl out 0 100p

.control
op

* BUFFER CHECK
let out_dc_mv = 1000*(v(out) - v(inp))
let ibias_ua = 1e6*(@m.xdut.xbias.xp3a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xp3b.msky130_fd_pr__pfet_01v8[id])
echo "out_dc_mv = $&out_dc_mv"
echo "ibias_ua = $&ibias_ua"
if abs(out_dc_mv) > 20 or ibias_ua < 0.5 or ibias_ua > 2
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
