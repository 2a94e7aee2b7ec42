adfbamp supply rejection from 10 Hz to 10 MHz and a 50 mV supply step in 1 us, inp at 0.9 V through 10 kOhm into 100 pF
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p
.csparam supply={vdd}

* The step source rides on the supply, so the same deck serves both runs.
vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 60u {vdd} 61u {vdd + 0.05} 120u {vdd + 0.05})
vsrc src 0 0.9
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

.control
op
let out_dc_mv = 1000*(v(out) - v(inp))
echo "out_dc_mv = $&out_dc_mv"
if abs(out_dc_mv) > 20
  echo "error: operating point is not the buffer's"
  quit 1
end

* REJECTION
ac dec 10 10 10meg
if abs(real(frequency[20])/1k - 1) > 1e-6 or abs(real(frequency[50])/1meg - 1) > 1e-6
  echo "error: no AC point at 1 kHz or 1 MHz"
  quit 1
end
let rejection = -db(v(out)/v(vdd))
set wr_singlescale
set wr_vecnames
wrdata supply_ac.txt rejection
let psrr_10_db = rejection[0]
let psrr_1k_db = rejection[20]
let psrr_100k_db = rejection[40]
let psrr_1meg_db = rejection[50]
let psrr_min_db = vecmin(rejection)
echo "psrr_10_db = $&psrr_10_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
echo "psrr_min_db = $&psrr_min_db"

* STEP
* From power-up at the full supply; the step starts at 60 us.
tran 20n 120u 0 50n
let error = v(out) - v(inp)
wrdata supply_step.txt error
let k_before = 0
let k_step = 0
let k = 0
while k < length(time)
  if time[k] < 55u
    let k_before = k
  end
  if time[k] < 60u
    let k_step = k
  end
  let k = k + 1
end
let before = mean(error[k_before,k_step])
let last = length(error) - 1
let step_peak_mv = 1000*vecmax(abs(error[k_step,last] - before))
let step_shift_mv = 1000*(error[last] - before)
echo "step_peak_mv = $&step_peak_mv"
echo "step_shift_mv = $&step_shift_mv"
.endc
.end
