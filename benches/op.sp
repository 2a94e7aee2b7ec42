adfbamp operating point at vin through 10 kOhm, node voltages, device regions and budget lines
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 vin=0.9
.csparam heavy_range={heavy}

vdd vdd 0 {vdd}
vsrc src 0 {vin}
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 100p
.include $ROOT/benches/sense.spice
xsdq xdut.ibias adfbamp_sense_deadzone w=0.42
xsdd xdut.ibias adfbamp_sense_deadzone w=1.05
xsdk xdut.ibias adfbamp_sense_deadzone w=2.4 l=2 nf=4
xstr xdut.xcore.xt.nfx adfbamp_sense_track

* DETECTOR THRESHOLDS
* Each detector's node reaches a source at its threshold through 1e15 Ohm, which
* leaves the operating point alone, and the margins below close one at a time.
* The nodes are the schematic's.
rtnh xdut.xcore.x2.nh tnh 1e15
vtnh tnh 0 0.3
rtnd xdut.xcore.x2.nd tnd 1e15
vtnd tnd 0 {vdd - 0.3}
rtst xdut.xbias.vst tst 1e15
vtst tst 0 0.25
rthv heavy thv 1e15
vthv thv 0 0.6
rtnu xdut.xcore.nu tnu 1e15
rtnt xdut.xcore.x2.nt tnt 1e15
vtnt tnt 0 0.5
vtnu tnu 0 0.8

.control
op

* BUFFER CHECK
* A failed operating point falls back to a transient one and can leave the
* self-biased loops anywhere, so nothing is printed unless the output follows
* the input and the bias diode carries a sane current.
let out_dc_mv = 1000*(v(out) - v(inp))
let ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
echo "out_dc_mv = $&out_dc_mv"
echo "ibias_ua = $&ibias_ua"
if abs(out_dc_mv) > 20 or ibias_ua < 0.5 or ibias_ua > 2
  echo "error: operating point is not the buffer's"
  quit 1
end

* NODES
let node_v1_mv = 1000*v(xdut.xcore.v1)
let node_v2_mv = 1000*v(xdut.xcore.v2)
let node_vf_mv = 1000*v(xdut.xcore.vf)
let node_nr_mv = 1000*v(xdut.xcore.nr)
let node_nd_mv = 1000*v(xdut.xcore.x1.na)
let node_nb_mv = 1000*v(xdut.xcore.x1.nb)
let node_nt_mv = 1000*v(xdut.xcore.x1.nt)
let node_tail_mv = 1000*v(xdut.xcore.x1.tail)
let node_ftail_mv = 1000*v(xdut.xcore.xf.ftail)
let node_ibias_mv = 1000*v(xdut.ibias)
let node_nc_mv = 1000*v(xdut.xcore.x2.nc)
let node_gi_mv = 1000*v(xdut.xcore.x2.gi)
let node_out_mv = 1000*v(out)
echo "node_v1_mv = $&node_v1_mv"
echo "node_v2_mv = $&node_v2_mv"
echo "node_vf_mv = $&node_vf_mv"
echo "node_nr_mv = $&node_nr_mv"
echo "node_nd_mv = $&node_nd_mv"
echo "node_nb_mv = $&node_nb_mv"
echo "node_nt_mv = $&node_nt_mv"
echo "node_tail_mv = $&node_tail_mv"
echo "node_ftail_mv = $&node_ftail_mv"
echo "node_ibias_mv = $&node_ibias_mv"
echo "node_nc_mv = $&node_nc_mv"
echo "node_gi_mv = $&node_gi_mv"
echo "node_out_mv = $&node_out_mv"

* SATURATION SPARE
* Each entry is block, instance path, device, model and a flag that is 1 for a
* device that must stay saturated. The low-input release devices (m25, m26), which are off
* in normal operation, the clamp's sink and switches (m21, m22, m24)
* and the start-up branch (s1 to s6, s8, s9) sit in triode or off by design, so they are
* printed but left out of the least spare, as are the knee's reference, catcher and
* dead zones (m61, mc, md, mf, mq), which sit in triode at rest, the heavy range's
* ceiling unit (m55) behind its open switches and the supply detector (m56, m57).
* The steered finger m14b still counts in the heavy range, where it drains to vss
* and sits in triode at ff_hot (-16 mV), which gates nothing. The kit reports pfet voltages as
* magnitudes, and every current below is positive in normal conduction.
set devices = ( stage1 xcore.x1 m1 nfet_01v8 1 stage1 xcore.x1 m2 nfet_01v8 1
+ stage1 xcore.x1 m81 pfet_01v8_lvt 1 stage1 xcore.x1 m82 pfet_01v8_lvt 1
+ stage1 xcore.x1 m84 nfet_01v8_lvt 1 stage1 xcore.x1 m5 nfet_01v8 1
+ stage1 xcore.x1 m25 nfet_01v8 0 stage1 xcore.x1 m26 nfet_01v8 0
+ stage2 xcore.x2 m6 pfet_01v8_lvt 1 stage2 xcore.x2 m7 nfet_01v8 1
+ stage2 xcore.x2 m20 pfet_01v8_lvt 1 stage2 xcore.x2 m21 nfet_01v8 0
+ stage2 xcore.x2 m22 nfet_01v8 0 stage2 xcore.x2 m24 pfet_01v8 0
+ stage3 xcore.x3 m8 pfet_01v8 1 stage3 xcore.x3 m9 nfet_01v8 1
+ stage3 xcore.x3 m30 pfet_01v8 1 stage3 xcore.x3 m31 pfet_01v8 1 stage3 xcore.x3 m32 nfet_01v8 1
+ stage3 xcore.x3 m34 pfet_01v8_lvt 1 stage3 xcore.x3 m36 nfet_01v8 1
+ stage3 xcore.x3 m60 pfet_01v8 1 stage3 xcore.x3 m60b pfet_01v8 1 stage3 xcore.x3 m61 nfet_01v8 0
+ stage3 xcore.x3 mc pfet_01v8_lvt 0 stage3 xcore.x3 mf pfet_01v8 0 stage3 xcore.x3 md nfet_01v8 0
+ stage3 xcore.x3 mq nfet_01v8 0
+ stage2 xcore.x2 m55 nfet_01v8 0 stage2 xcore.x2 m56 pfet_01v8 0 stage2 xcore.x2 m57 nfet_01v8 0
+ fb xcore.xf m11 nfet_01v8_lvt 1 fb xcore.xf m12 nfet_01v8_lvt 1 fb xcore.xf m13 nfet_01v8 1
+ fb xcore.xf m14 pfet_01v8 1 fb xcore.xf m14b pfet_01v8 1
+ fb xcore.xf m16 pfet_01v8_lvt 1 fb xcore.xf m17 pfet_01v8_lvt 1
+ fb xcore.xf m18 pfet_01v8_lvt 1 fb xcore.xf m19 pfet_01v8_lvt 1
+ bias xbias n2a nfet_01v8 1 bias xbias n2b nfet_01v8 1
+ bias xbias n2c nfet_01v8 1 bias xbias n2d nfet_01v8 1
+ bias xbias p2 pfet_01v8_lvt 1 bias xbias p3a pfet_01v8_lvt 1 bias xbias p3b pfet_01v8_lvt 1
+ bias xbias s1 pfet_01v8_lvt 0 bias xbias s2 pfet_01v8_lvt 0 bias xbias s3 pfet_01v8_lvt 0
+ bias xbias s4 pfet_01v8_lvt 0 bias xbias s8 pfet_01v8_lvt 0 bias xbias s9 pfet_01v8_lvt 0
+ bias xbias s5 nfet_01v8 0 bias xbias s6 nfet_01v8 0 )
let spare_min_mv = 1e6
set spare_min_device = none
let field = 0
while field < $#devices
  let k = field + 1
  set block = $devices[$&k]
  let k = field + 2
  set path = $devices[$&k]
  let k = field + 3
  set device = $devices[$&k]
  let k = field + 4
  set model = $devices[$&k]
  let k = field + 5
  let counted = $devices[$&k]
  let vds = abs(@m.xdut.{$path}.x{$device}.msky130_fd_pr__{$model}[vds])
  let vdsat = abs(@m.xdut.{$path}.x{$device}.msky130_fd_pr__{$model}[vdsat])
  let spare = 1000*(vds - vdsat)
  echo "spare_{$block}_{$device}_mv = $&spare"
  if counted > 0 and spare < spare_min_mv
    let spare_min_mv = spare
    set spare_min_device = {$block}_{$device}
  end
  let field = field + 5
end

* DIODES AND MOSCAP
set diodes = ( core xcore m0 nfet_01v8 stage1 xcore.x1 m3 pfet_01v8_lvt
+ stage1 xcore.x1 m4 pfet_01v8_lvt stage1 xcore.x1 m83 nfet_01v8_lvt
+ stage2 xcore.x2 m23 pfet_01v8 fb xcore.xf m15 pfet_01v8_lvt fb xcore.xf mc nfet_01v8
+ bias xbias n1 nfet_01v8 bias xbias p1 pfet_01v8_lvt )
let field = 0
while field < $#diodes
  let k = field + 1
  set block = $diodes[$&k]
  let k = field + 2
  set path = $diodes[$&k]
  let k = field + 3
  set device = $diodes[$&k]
  let k = field + 4
  set model = $diodes[$&k]
  let vgs = 1000*abs(@m.xdut.{$path}.x{$device}.msky130_fd_pr__{$model}[vgs])
  echo "vgs_{$block}_{$device}_mv = $&vgs"
  let field = field + 4
end

* BUDGET LINES
let tail_vds_stage1_mv = 1000*@m.xdut.xcore.x1.xm5.msky130_fd_pr__nfet_01v8[vds]
let tail_vds_fb_mv = 1000*@m.xdut.xcore.xf.xm13.msky130_fd_pr__nfet_01v8[vds]
let v1_mv = node_v1_mv
let vf_mv = node_vf_mv
let moscap_vth_mv = 1000*@m.xdut.xcore.xf.xmc.msky130_fd_pr__nfet_01v8[vth]
let moscap_margin_mv = v1_mv - vf_mv - moscap_vth_mv
let moscap_ff = 1e15*@m.xdut.xcore.xf.xmc.msky130_fd_pr__nfet_01v8[cgg]
let iref = @m.xdut.xcore.xf.xm12.msky130_fd_pr__nfet_01v8_lvt[id]
let ireplica = @m.xdut.xcore.xf.xm14.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xf.xm34.msky130_fd_pr__pfet_01v8_lvt[id]
let replica_ratio = ireplica/iref
let diode_ua = 1e6*@m.xdut.xcore.xf.xm15.msky130_fd_pr__pfet_01v8_lvt[id]
let iref_minus_ir_ua = 1e6*(iref - ireplica)
echo "tail_vds_stage1_mv = $&tail_vds_stage1_mv"
echo "tail_vds_fb_mv = $&tail_vds_fb_mv"
echo "v1_mv = $&v1_mv"
echo "vf_mv = $&vf_mv"
echo "moscap_vth_mv = $&moscap_vth_mv"
echo "moscap_margin_mv = $&moscap_margin_mv"
echo "moscap_ff = $&moscap_ff"
echo "replica_ratio = $&replica_ratio"
echo "diode_ua = $&diode_ua"
echo "iref_minus_ir_ua = $&iref_minus_ir_ua"
echo "spare_min_mv = $&spare_min_mv"

* LOAD RANGE
* Currents into nr: the fixed finger, the steered finger and the replacement,
* whose mirror takes the tail that its steering pair gives it. The replica's
* share counts the fixed finger and the steered finger's part in nr.
let finger_ua = 1e6*@m.xdut.xcore.xf.xm14.msky130_fd_pr__pfet_01v8[id]
let steered_finger_ua = 1e6*@m.xdut.xcore.xf.xm14b.msky130_fd_pr__pfet_01v8[id]
let finger_to_nr_ua = 1e6*@m.xdut.xcore.xf.xm34.msky130_fd_pr__pfet_01v8_lvt[id]
let replacement_tail_ua = 1e6*@m.xdut.xcore.xf.xm38.msky130_fd_pr__nfet_01v8[id]
let replacement_to_nr_ua = 1e6*@m.xdut.xcore.xf.xm40.msky130_fd_pr__pfet_01v8_lvt[id]
let steered_to_nr_ua = finger_to_nr_ua + replacement_to_nr_ua
let tail_fixed_ua = 1e6*@m.xdut.xcore.x1.xm5.msky130_fd_pr__nfet_01v8[id]
let tail_segment_ua = 1e6*@m.xdut.xcore.x1.xm31.msky130_fd_pr__nfet_01v8[id]
let tail_ua = tail_fixed_ua + tail_segment_ua
let node_heavy_mv = 1000*v(heavy)
let node_ramp_mv = 1000*v(xdut.xcore.ramp)
let node_vmid_mv = 1000*v(xdut.xcore.vmid)
let node_rd_mv = 1000*v(xdut.xcore.xf.rd)
let node_pr_mv = 1000*v(xdut.xcore.xf.pr)
let node_pt_mv = 1000*v(xdut.xcore.xf.pt)
echo "finger_ua = $&finger_ua"
echo "steered_finger_ua = $&steered_finger_ua"
echo "finger_to_nr_ua = $&finger_to_nr_ua"
echo "replacement_tail_ua = $&replacement_tail_ua"
echo "replacement_to_nr_ua = $&replacement_to_nr_ua"
echo "steered_to_nr_ua = $&steered_to_nr_ua"
echo "tail_fixed_ua = $&tail_fixed_ua"
echo "tail_segment_ua = $&tail_segment_ua"
echo "tail_ua = $&tail_ua"
echo "node_heavy_mv = $&node_heavy_mv"
echo "node_ramp_mv = $&node_ramp_mv"
echo "node_vmid_mv = $&node_vmid_mv"
echo "node_rd_mv = $&node_rd_mv"
echo "node_pr_mv = $&node_pr_mv"
echo "node_pt_mv = $&node_pt_mv"

* Each steering pair's share on the side that heavy selects: the steered finger
* to nr (light) or to vss (heavy), the replacement's tail to vdd (light) or to
* its mirror (heavy).
let ramp_side_mv = (node_ramp_mv - node_vmid_mv)*(2*heavy_range - 1)
let finger_to_vss_ua = 1e6*@m.xdut.xcore.xf.xm35.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_to_mirror_ua = 1e6*@m.xdut.xcore.xf.xm36.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_to_vdd_ua = 1e6*@m.xdut.xcore.xf.xm37.msky130_fd_pr__nfet_01v8_lvt[id]
let split_finger_pct = 100*(heavy_range*finger_to_vss_ua + (1 - heavy_range)*finger_to_nr_ua)/(finger_to_vss_ua + finger_to_nr_ua)
let split_replacement_pct = 100*(heavy_range*tail_to_mirror_ua + (1 - heavy_range)*tail_to_vdd_ua)/(tail_to_mirror_ua + tail_to_vdd_ua)
echo "ramp_side_mv = $&ramp_side_mv"
echo "split_finger_pct = $&split_finger_pct"
echo "split_replacement_pct = $&split_replacement_pct"
echo "least spare: $spare_min_device"

* DETECTOR MARGINS
* Each margin is the current that decides the state over the current it must
* beat, with the detector's node held at its threshold: nh at 0.3 V, below
* XM52's turn-on; nd 0.3 V below vdd, before XM62 turns on; vst at the start-up
* bench's 0.25 V; heavy at 0.6 V, below its inverter's threshold at every corner.
* A side point is refused unless its node is held and the bias still runs.
alter rtnh 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(xdut.xcore.x2.nh) - 0.3) > 1e-3 or side_ibias_ua < 0.5 or side_ibias_ua > 2
  echo "error: side point with nh held is not the buffer's"
  quit 1
end
let hold_pullup_ua = 1e6*(@m.xdut.xcore.x2.xm47.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.x2.xm62.msky130_fd_pr__pfet_01v8_lvt[id])
let hold_margin = 1e6*@m.xdut.xcore.x2.xm41.msky130_fd_pr__nfet_01v8[id]/hold_pullup_ua
echo "hold_pullup_ua = $&hold_pullup_ua"
echo "hold_margin = $&hold_margin"
alter rtnh 1e15

alter rtnd 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(xdut.xcore.x2.nd) - v(vdd) + 0.3) > 1e-3 or side_ibias_ua < 0.5 or side_ibias_ua > 2
  echo "error: side point with nd held is not the buffer's"
  quit 1
end
let dropout_margin = @m.xdut.xcore.x2.xm60.msky130_fd_pr__pfet_01v8[id]/@m.xdut.xcore.x2.xm61.msky130_fd_pr__nfet_01v8[id]
echo "dropout_margin = $&dropout_margin"
alter rtnd 1e15

alter rtst 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(xdut.xbias.vst) - 0.25) > 1e-3 or side_ibias_ua < 0.5 or side_ibias_ua > 2
  echo "error: side point with vst held is not the buffer's"
  quit 1
end
let startup_pullup_ua = 1e6*@m.xdut.xbias.xs1.msky130_fd_pr__pfet_01v8_lvt[id]
let startup_margin = 1e6*@m.xdut.xbias.xs5.msky130_fd_pr__nfet_01v8[id]/startup_pullup_ua
echo "startup_pullup_ua = $&startup_pullup_ua"
echo "startup_margin = $&startup_margin"
alter rtst 1e15

* The pin is held through 1 Ohm against the bench's 1 kOhm driver.
alter rthv 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(heavy) - 0.6) > 2e-3 or side_ibias_ua < 0.5 or side_ibias_ua > 2
  echo "error: side point with heavy held is not the buffer's"
  quit 1
end
let heavy_pulldown_na = 1e9*@m.xdut.xcore.xr.xm41.msky130_fd_pr__nfet_01v8[id]
echo "heavy_pulldown_na = $&heavy_pulldown_na"
alter rthv 1e15

* Knee, boost and falling clamp at rest: the knee's standing current in XM62,
* and each dead zone against the copy that would pass it, XM65's into the v2
* pull-down and XMF's into v1. XMQ and XMD sit in triode, so their reach is read
* off a sense copy of them outside the buffer, saturated.
let knee_standing_na = 1e9*@m.xdut.xcore.x3.xm62.msky130_fd_pr__pfet_01v8[id]
let feed_copy_na = 1e9*@m.xdut.xcore.x3.xmf.msky130_fd_pr__pfet_01v8[id]
let feed_deadzone_na = 1e9*i(v.xsdd.vd)
let feed_deadzone_margin = i(v.xsdd.vd)/@m.xdut.xcore.x3.xmf.msky130_fd_pr__pfet_01v8[id]
let release_at_rest_na = 1e9*@m.xdut.xcore.x3.xmr.msky130_fd_pr__pfet_01v8[id]
echo "knee_standing_na = $&knee_standing_na"
echo "feed_copy_na = $&feed_copy_na"
echo "feed_deadzone_na = $&feed_deadzone_na"
echo "feed_deadzone_margin = $&feed_deadzone_margin"
let boost_copy_na = 1e9*@m.xdut.xcore.x3.xm65.msky130_fd_pr__pfet_01v8[id]
let boost_deadzone_na = 1e9*i(v.xsdq.vd)
let boost_deadzone_margin = i(v.xsdq.vd)/@m.xdut.xcore.x3.xm65.msky130_fd_pr__pfet_01v8[id]
echo "boost_copy_na = $&boost_copy_na"
echo "boost_deadzone_na = $&boost_deadzone_na"
echo "boost_deadzone_margin = $&boost_deadzone_margin"
echo "release_at_rest_na = $&release_at_rest_na"

* Square-law and deep boosts at rest: XM75's standing current into na, which the
* mirror carries 30 times into the sink, and the deep dead zone XM77, read off
* its sense copy, against the copy XM76 that would pass it.
let square_rest_na = 1e9*@m.xdut.xcore.x3.xm75.msky130_fd_pr__nfet_01v8[id]
let deep_copy_na = 1e9*@m.xdut.xcore.x3.xm76.msky130_fd_pr__pfet_01v8[id]
let deep_deadzone_na = 1e9*i(v.xsdk.vd)
let deep_deadzone_margin = i(v.xsdk.vd)/@m.xdut.xcore.x3.xm76.msky130_fd_pr__pfet_01v8[id]
echo "square_rest_na = $&square_rest_na"
echo "deep_copy_na = $&deep_copy_na"
echo "deep_deadzone_na = $&deep_deadzone_na"
echo "deep_deadzone_margin = $&deep_deadzone_margin"

* Tracking ceiling at rest: XM94's capacity, read off its sense copy, against
* M8's finger XM90 that it must hold off, and the low-pass copy XM95's
* saturation spare with out at the operating point
let track_capacity_na = 1e9*i(v.xstr.vd)
let track_finger_na = 1e9*@m.xdut.xcore.xt.xm90.msky130_fd_pr__pfet_01v8[id]
let track_margin = track_capacity_na/track_finger_na
let track_copy_spare_mv = 1000*(abs(@m.xdut.xcore.xt.xm95.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xt.xm95.msky130_fd_pr__pfet_01v8[vdsat]))
echo "track_capacity_na = $&track_capacity_na"
echo "track_finger_na = $&track_finger_na"
echo "track_margin = $&track_margin"
echo "track_copy_spare_mv = $&track_copy_spare_mv"

* Heavy ceiling timer: while the heavy range's stage 1 slews, the clamp's excess
* is about its tail, the fixed segment, which must beat the timer's leak, read
* with nt held at 0.5 V, where the leak is saturated.
alter rtnt 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(xdut.xcore.x2.nt) - 0.5) > 1e-3 or side_ibias_ua < 0.5 or side_ibias_ua > 2
  echo "error: side point with nt held is not the buffer's"
  quit 1
end
let timer_leak_na = 1e9*@m.xdut.xcore.x2.xmt6.msky130_fd_pr__nfet_01v8[id]
let timer_margin = @m.xdut.xcore.x1.xm5.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xcore.x2.xmt6.msky130_fd_pr__nfet_01v8[id]
echo "timer_leak_na = $&timer_leak_na"
echo "timer_margin = $&timer_margin"
alter rtnt 1e15

* Supply in range: with nu held at half the supply, XM56 at full gate drive over
* the 0.4 unit of XM57 at the bottom of the supply range, and XM57 over XM56 at
* 1.2 V, where the knee must still be held off.
let nu_level = v(vdd)/2
alter vtnu $&nu_level
alter rtnu 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(xdut.xcore.nu) - v(vdd)/2) > 1e-3 or side_ibias_ua < 0.5 or side_ibias_ua > 2
  echo "error: side point with nu held is not the buffer's"
  quit 1
end
let supply_ok_margin = @m.xdut.xcore.x2.xm56.msky130_fd_pr__pfet_01v8[id]/@m.xdut.xcore.x2.xm57.msky130_fd_pr__nfet_01v8[id]
echo "supply_ok_margin = $&supply_ok_margin"
alter rtnu 1e15

* The drop-out's own hold at the bottom of the brown-out bench, 0.9 V: XM62, with
* XM60 given up, must beat the two units of XM41 with nh at half the supply.
alter vdd 0.9
alter vtnh 0.45
alter rtnh 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(xdut.xcore.x2.nh) - 0.45) > 1e-3 or side_ibias_ua < 0.3
  echo "error: side point at 0.9 V is not the buffer's"
  quit 1
end
let dropout_hold_margin = (@m.xdut.xcore.x2.xm62.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.x2.xm47.msky130_fd_pr__pfet_01v8[id])/@m.xdut.xcore.x2.xm41.msky130_fd_pr__nfet_01v8[id]
echo "dropout_ibias_ua = $&side_ibias_ua"
echo "dropout_hold_margin = $&dropout_hold_margin"
alter vdd 1.2
alter vtnu 0.6
alter vtnh 0.3
alter rtnh 1e15
alter rtnu 1
op
let side_ibias_ua = 1e6*@m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8[id]
if abs(v(xdut.xcore.nu) - 0.6) > 1e-3 or side_ibias_ua < 0.3
  echo "error: side point at 1.2 V is not the buffer's"
  quit 1
end
let supply_low_margin = @m.xdut.xcore.x2.xm57.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xcore.x2.xm56.msky130_fd_pr__pfet_01v8[id]
echo "supply_low_ibias_ua = $&side_ibias_ua"
echo "supply_low_margin = $&supply_low_margin"
.endc
.end
