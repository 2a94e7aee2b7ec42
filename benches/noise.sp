adfbamp input noise of the closed-loop buffer at 1 kHz, inp at 0.9 V through 10 kOhm into 100 pF
.options num_threads=1 sparse
* ngspice runs no noise analysis under KLU, which signoff/adfbamp.toml selects for
* every deck, so this one takes the sparse solver back.
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* SOURCE, BUFFER AND LOAD
* The 10 kOhm source resistor is part of the application, so its thermal noise
* is included in vn_1k_nv. vn_1k_amp_nv removes it in quadrature.
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src inp 10k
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

* SPECTRUM
* The default SPARSE solver is kept because KLU gives wrong .noise results.
noise v(out) vsrc dec 1 100 10k
setplot noise1
if abs(frequency[1]/1k - 1) > 1e-6
  echo "error: no noise point at 1 kHz"
  quit 1
end
let vn_100_nv = 1e9*inoise_spectrum[0]
let vn_1k_nv = 1e9*inoise_spectrum[1]
let vn_10k_nv = 1e9*inoise_spectrum[2]
let kelvin = @rsrc[temp] + 273.15
let source_v2 = 4*1.380649e-23*kelvin*@rsrc[resistance]
let vn_1k_amp_nv = 1e9*sqrt(inoise_spectrum[1]^2 - source_v2)
echo "vn_100_nv = $&vn_100_nv"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_1k_amp_nv = $&vn_1k_amp_nv"

* INPUT LOW-PASS
* At 1 kHz ni follows inp, so its noise is the thermal noise of the source and
* of the low-pass's poly resistor in series. The resistance that the noise
* gives after the source's share is removed must be the low-pass's own, about
* 30 kOhm; it reads near zero if the kit's resistor were noiseless.
noise v(xdut.xcore.ni) vsrc dec 1 1k 10k
setplot noise3
if abs(frequency[0]/1k - 1) > 1e-6
  echo "error: no noise point of ni at 1 kHz"
  quit 1
end
let vn_ni_1k_nv = 1e9*onoise_spectrum[0]
let lpf_noise_kohm = (onoise_spectrum[0]^2 - noise1.source_v2)/(4*1.380649e-23*noise1.kelvin)/1e3
echo "vn_ni_1k_nv = $&vn_ni_1k_nv"
echo "lpf_noise_kohm = $&lpf_noise_kohm"

* BIOPOTENTIAL BAND
* Input-referred noise integrated from 0.5 to 150 Hz, and the share of the 10 kOhm
* source resistor in it
noise v(out) vsrc dec 20 0.5 150
setplot noise6
let vn_band_uv = 1e6*inoise_total
let vn_band_source_uv = 1e6*sqrt(noise1.source_v2*(150 - 0.5))
echo "vn_band_uv = $&vn_band_uv"
echo "vn_band_source_uv = $&vn_band_source_uv"

* SPECTRUM FOR THE DATASHEET
* A decade sweep ends on the last point of its grid below the stop frequency,
* which for 100 kHz would be 79 kHz, so the sweep is taken on to 200 kHz.
noise v(out) vsrc dec 5 0.5 200k
setplot noise7
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
