adfbamp MOSCAP small-signal capacitance against gate-channel voltage, nfet_01v8 w=11 l=10
.options num_threads=1
.param vch=0.09 vgc=1.355  $ vgc at tt, v1 - vf from the op bench
.csparam supply={vdd}

* DEVICE
* the feedback block's XMC, drain and source tied as the channel, body at ground
vch ch 0 dc {vch} ac 0
vg g 0 dc {vch + vgc} ac 1
XMC ch g ch 0 sky130_fd_pr__nfet_01v8 w=11 l=10 ad=3.19 as=3.19 pd=22.58 ps=22.58

.control
let channel = @vch[dc]
let gate = @vg[dc]
let hertz = 10k

* The sweep ends with the gate at vdd, the highest that v1 reaches.
let start = -0.6
let stop = supply - channel
let points = 121

* SWEEP
* One AC point a bias. The current through vch is the charge that the gate moves
* in the channel, so it gives cgc, and the gate source's own current gives cgg.
let vgc = start + (stop - start)*vector(points)/(points - 1)
let cgc = vector(points)
let cgg = vector(points)
let k = 0
while k < points
  let bias = channel + vgc[k]
  alter vg dc = $&bias
  ac lin 1 $&hertz $&hertz
  let cgc[k] = imag(i(vch))/(2*pi*hertz)
  let cgg[k] = -imag(i(vg))/(2*pi*hertz)
  destroy
  let k = k + 1
end

* TABLE
set wr_singlescale
set wr_vecnames
setscale vgc
wrdata moscap.txt cgc cgg

* KNEE
* Where cgc is half-way between its least and greatest values, interpolated on
* the rising side. It stands for the threshold on this curve.
let half = (vecmin(cgc) + vecmax(cgc))/2
let knee = 0
let found = 0
let k = 1
while k < points
  if found = 0 and cgc[k - 1] < half and cgc[k] >= half
    let knee = vgc[k - 1] + (half - cgc[k - 1])*(vgc[k] - vgc[k - 1])/(cgc[k] - cgc[k - 1])
    let found = 1
  end
  let k = k + 1
end
if found = 0
  echo "error: cgc never rises through half its range"
  quit 1
end

* AT THE VGC PARAMETER
alter vg dc = $&gate
ac lin 1 $&hertz $&hertz
let cgc_ff = 1e15*imag(i(vch))/(2*pi*hertz)
let cgg_ff = -1e15*imag(i(vg))/(2*pi*hertz)
echo "cgc_ff = $&cgc_ff"
echo "cgg_ff = $&cgg_ff"
destroy

let knee_mv = 1000*knee
let cgc_min_ff = 1e15*vecmin(cgc)
let cgc_max_ff = 1e15*vecmax(cgc)
let cgg_max_ff = 1e15*vecmax(cgg)
echo "cgc_min_ff = $&cgc_min_ff"
echo "cgc_max_ff = $&cgc_max_ff"
echo "cgg_max_ff = $&cgg_max_ff"
echo "knee_mv = $&knee_mv"
.endc
.end
