set here [file dirname [file normalize [info script]]]
source [file join $here adfbamp_draw.tcl]
foreach block {adfbamp_lpf adfbamp_stage1 adfbamp_stage2 adfbamp_track adfbamp_stage3 adfbamp_fb adfbamp_range adfbamp_diode} {
    source [file join $here $block.tcl]
}
set output [expr {[info exists env(ADFBAMP_GDS)] ? $env(ADFBAMP_GDS) : "build/layout/adfbamp_core.gds"}]

# BLOCKS
drc off
snap internal
foreach block {adfbamp_lpf adfbamp_stage1 adfbamp_stage2 adfbamp_track adfbamp_stage3 adfbamp_fb adfbamp_range adfbamp_diode} {
    draw_$block
}

draw::cell adfbamp_core
draw::frame
snap internal

proc track {y x0 x1 {width 0.6}} {
    set half [expr {$width / 2.0}]
    draw::rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}
proc pin {name layer x y} {
    draw::area [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c $layer
}
proc port_pin {name layer x y} {
    pin $name $layer $x $y
    port make
}
# Pad to pad on metal3 through the gap column x, with a riser there from the
# pad nearer the track
proc jog {from to x track} {
    lassign $from xa ya
    lassign $to xb yb
    draw::rect m3 $xa [expr {$ya - 0.3}] [expr {$x + 0.3}] [expr {$ya + 0.3}]
    draw::rect m3 [expr {$x - 0.3}] [expr {min($ya, $yb) - 0.3}] [expr {$x + 0.3}] [expr {max($ya, $yb) + 0.3}]
    draw::rect m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] $xb [expr {$yb + 0.3}]
    draw::riser $x [expr {abs($ya - $track) < abs($yb - $track) ? $ya : $yb}] $track
}

# PLACEMENT
# The gain stages sit in one row in signal order, with the feedback block and
# the load-range block below a channel of metal3 tracks. Stage pads on the
# row's bottom edge rise to the tracks on metal4. Stage 1 also spreads over the
# row, above the vdd track, with its input pair and resistor array, and the
# input low-pass lies over that.
set s1 {0 0}
set s2 {33.0 0}
set s3 {69.2 0}
set fb {18.5 -33.3}
set range {63.8 -33.225}
set diode {-3.45 -25.0}
set lpf [list 0.5 [expr {[lindex [dict get $adfbamp_stage1_pads top] 1] + 3.7}]]
set track [list 98.0 [expr {[lindex [dict get $adfbamp_stage3_pads vdd] 1] + 0.8}]]   ;# on the vdd track's upper edge
draw::subcell adfbamp_stage1 x1 {*}$s1
draw::subcell adfbamp_stage2 x2 {*}$s2
draw::subcell adfbamp_stage3 x3 {*}$s3
draw::subcell adfbamp_fb xf {*}$fb
draw::subcell adfbamp_range xr {*}$range
draw::subcell adfbamp_diode xm0 {*}$diode origin
draw::subcell adfbamp_lpf xl {*}$lpf origin
draw::subcell adfbamp_track xt {*}$track origin

proc pad_at {origin pads name} {
    draw::at $origin {*}[dict get $pads $name]
}
proc s1_pad {name} {pad_at $::s1 $::adfbamp_stage1_pads $name}
proc fb_pad {name} {pad_at $::fb $::adfbamp_fb_pads $name}
proc s3_pad {name} {pad_at $::s3 $::adfbamp_stage3_pads $name}
proc range_pad {name} {pad_at $::range $::adfbamp_range_pads $name}
proc diode_pad {name} {pad_at $::diode $::adfbamp_diode_pads $name}
proc lpf_pad {name} {pad_at $::lpf $::adfbamp_lpf_pads $name}
proc track_pad {name} {pad_at $::track $::adfbamp_track_pads $name}

# TRACKS
set y_vdd [lindex [s3_pad vdd] 1]   ;# on stage 3's vdd pad, the row's highest
set y_vss -1.8
set y_ibias -3.6
set y_v1 -4.8
set y_v2 -6.0
set y_out -7.4
set y_ni -8.8
set y_hb -8.8
set y_vdd_fb -10.4
set y_vss_fb -34.9
set y_heavy -36.3
set x_out_fb 20.0              ;# out and ni risers of the feedback block
set x_ni_fb 16.65

track $y_vdd -2.5 114.1 1.6
track $y_vss -3.9 112.0 1.2
track $y_ibias 9.0 78.3
track $y_v1 31.6 [expr {[lindex [s3_pad v1] 0] + 0.3}]
track $y_v2 25.885 67.9
track $y_out [expr {$x_out_fb - 0.4}] 112.0 1.0
track $y_ni -1.8 [expr {$x_ni_fb + 0.3}]
track $y_hb 26.8 71.9
track $y_vdd_fb 31.6 114.1 1.2
track $y_vss_fb -3.9 [expr {[lindex [range_pad vss] 0] + 0.5}] 1.2

# SUPPLIES
# Pads on the row's bottom edge reach the vss track on metal3. The other
# supplies rise on metal4, and both pairs of tracks are joined at the ends.
draw::riser {*}[draw::at $s2 21.39 13.895] $y_vdd 0.6 {2 2}
# Stage 1's and stage 3's vdd pads lie on the vdd track itself.
foreach x [list [lindex [s1_pad vss] 0] [lindex [draw::at $s2 5.0 0] 0] [lindex [s3_pad vss] 0]] {
    draw::rect m3 [expr {$x - 0.5}] $y_vss [expr {$x + 0.5}] 0.6
}
draw::riser {*}[fb_pad vdd] $y_vdd_fb 0.6 {2 2}
draw::riser {*}[range_pad vdd] $y_vdd_fb 0.6 {2 2}
draw::riser 113.5 $y_vdd_fb $y_vdd 0.6 {2 2}
foreach xy [list [fb_pad vss] [range_pad vss]] {
    lassign $xy x y
    draw::rect m3 [expr {$x - 0.5}] $y_vss_fb [expr {$x + 0.5}] $y
}
lassign [diode_pad vss] x y
draw::rect m3 [expr {$x - 0.5}] $y_vss_fb [expr {$x + 0.5}] $y
draw::riser -3.5 $y_vss_fb $y_vss 0.6 {2 2}

# BIAS
draw::riser {*}[s1_pad vbn] $y_ibias
draw::riser {*}[draw::at $s2 13.23 0.6] $y_ibias
draw::riser {*}[s3_pad vbn] $y_ibias
draw::riser {*}[diode_pad ibias] $y_ibias
draw::riser {*}[range_pad vbn] $y_ibias
lassign [fb_pad vbn] x y
draw::rect m3 14.2 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
draw::riser 14.5 $y $y_ibias

# V1
# Stage 1 to stage 2 in the gap between them, then down to the MOSCAP's gate
# and along to stage 3's falling clamp
jog [s1_pad v1] [draw::at $s2 0.6 11.945] 31.9 $y_v1
draw::riser {*}[fb_pad v1] $y_v1
draw::riser {*}[s3_pad v1] $y_v1

# V2
jog [draw::at $s2 32.5 9.075] [s3_pad v2] 67.6 $y_v2
draw::riser {*}[fb_pad v2] $y_v2

# OUTPUT
# The feedback block's out riser stands right of its pad and the ni riser
# left of both pads, so that out keeps 1.5 um or more from ni on metal2 to
# metal4.
draw::riser {*}[s3_pad out] $y_out 1.0 {2 2}
lassign [fb_pad out] x y
draw::rect m3 $x [expr {$y - 0.5}] [expr {$x_out_fb + 0.4}] [expr {$y + 0.5}]
draw::riser $x_out_fb $y $y_out 0.6 {2 2}

# INPUTS
# inp enters the low-pass at the core's left edge above the vdd track. ni comes
# down the left edge on metal4 to the stage-1 pad, and ni and inn run alike on
# metal3 from the edge into the pair. ni's branch to the feedback block leaves
# at the edge.
lassign [fb_pad inp] x y
draw::rect m3 [expr {$x_ni_fb - 0.3}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
draw::riser $x_ni_fb $y $y_ni
foreach name {inp inn} {
    lassign [s1_pad $name] x y
    draw::rect m3 -3.0 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
}
set y_ni_pad [lindex [s1_pad inp] 1]
draw::riser -1.5 $y_ni_pad $y_ni
draw::riser {*}[lpf_pad ni] $y_ni_pad

# LOAD RANGE
# heavy from the core's left edge, hb to the stage-1 switch, and the ramp and
# mid level across the gap to the feedback block's steering pairs
# heavy runs on metal2 along the bottom edge, so that the macro's pin stops at
# the core's edge
lassign [range_pad heavy] x y
draw::riser $x $y $y_heavy
draw::via2 $x $y_heavy 2 2
draw::via2 -1.0 $y_heavy 2 2
track $y_heavy -3.9 -0.6
draw::rect m2 -1.0 [expr {$y_heavy - 0.3}] $x [expr {$y_heavy + 0.3}]
draw::riser {*}[range_pad hb] $y_hb
draw::riser {*}[s1_pad hb] $y_hb
lassign [fb_pad ramp] xa ya
lassign [range_pad ramp] xb yb
draw::rect m3 $xa [expr {min($ya, $yb) - 0.3}] $xb [expr {max($ya, $yb) + 0.3}]
lassign [fb_pad vmid] xa ya
lassign [range_pad vmid] xb yb
set x [expr {($xa + $xb) / 2}]
draw::rect m3 $xa [expr {$ya - 0.3}] [expr {$x + 0.3}] [expr {$ya + 0.3}]
draw::rect m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$ya + 0.3}]
draw::rect m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] $xb [expr {$yb + 0.3}]

# TRACKING CEILING
# The block stands on the vdd track right of stage 1's arrays, above stage 3.
# Its pads reach the track on metal3 (vdd) and the guard ring's right side on
# metal2 (vss). v2 leaves the gap column's top corner on metal4 over the top
# of stage 3, and out climbs on past stage 3's pad. v1 runs on along its track
# to the right edge and rises there, and nv comes from stage 2's top edge over
# the bottom of stage 1.
proc bend {from corner to} {
    foreach {a b} [list $from $corner $corner $to] {
        lassign $a xa ya
        lassign $b xb yb
        draw::rect m4 [expr {min($xa, $xb) - 0.3}] [expr {min($ya, $yb) - 0.3}] \
            [expr {max($xa, $xb) + 0.3}] [expr {max($ya, $yb) + 0.3}]
    }
    foreach end [list $from $to] next [list $corner $corner] {
        lassign $end x y
        set along_x [expr {abs([lindex $next 1] - $y) < 0.001}]
        draw::via3 $x $y {*}[expr {$along_x ? {2 1} : {1 2}}]
    }
}
lassign [track_pad vdd] x y
draw::rect m3 [expr {$x - 0.6}] $y_vdd [expr {$x + 0.6}] $y
foreach xy [dict get $adfbamp_track_pads vss] {
    lassign [draw::at $track {*}$xy] x y
    foreach dy {-0.3 0.3} {
        draw::via1 $x [expr {$y + $dy}]
        draw::via1 116.0 [expr {$y + $dy}]
    }
    draw::rect m2 [expr {$x - 0.2}] [expr {$y - 0.6}] 116.2 [expr {$y + 0.6}]
}
lassign [s3_pad v2] x y
lassign [track_pad v2] x_pad y_pad
bend [list [expr {$x - 1.2}] $y] [list $x_pad $y] [list $x_pad $y_pad]
draw::riser {*}[s3_pad out] [lindex [track_pad out] 1] 1.0 {2 2}
lassign [track_pad v1] x y
draw::rect m3 [lindex [s3_pad v1] 0] [expr {$y_v1 - 0.3}] [expr {$x + 0.3}] [expr {$y_v1 + 0.3}]
draw::riser $x $y_v1 $y
lassign [draw::at $s2 9.895 33.125] x y
lassign [track_pad nv] x_pad y_pad
bend [list $x $y] [list $x $y_pad] [list $x_pad $y_pad]

# STAGE 3'S CONTROL INPUTS
# nl from stage 1 and heavy to stage 2 run on metal1 just under the row, gh and
# nu from stage 2 on metal2 under the vss track, which shields them from the
# signal tracks. Each leaves its pad on a metal2 stub, and nu's run lies under
# gh's, so that no stub crosses a run of its own layer. heavy is taken from the
# load-range block's pad, not from the pin's track.
set y_nl -0.5
set y_heavy_run -1.05
set y_gh -1.6
set y_nu -2.1
proc stub {x y} {
    draw::rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 0.6
}
proc m1_run {from to y} {
    foreach x [list $from $to] {
        stub $x $y
        draw::via1 $x $y
    }
    draw::rect m1 $from [expr {$y - 0.15}] $to [expr {$y + 0.15}]
}
proc m2_run {from to y} {
    foreach x [list $from $to] {stub $x $y}
    draw::rect m2 $from [expr {$y - 0.15}] $to [expr {$y + 0.15}]
}
m1_run [lindex [s1_pad nl] 0] [lindex [s3_pad nl] 0] $y_nl
m2_run [lindex [draw::at $s2 29.6 0] 0] [lindex [s3_pad gh] 0] $y_gh
m2_run [lindex [draw::at $s2 28.0 0] 0] [lindex [s3_pad nu] 0] $y_nu
lassign [range_pad heavy] x y
set y_land $y_ibias
draw::riser $x $y $y_land
draw::via2 $x $y_land
draw::rect m2 [expr {$x - 0.2}] $y_land [expr {$x + 0.2}] [expr {$y_heavy_run + 0.2}]
draw::via1 $x $y_heavy_run
set x_s2 [lindex [draw::at $s2 26.4 0] 0]
stub $x_s2 $y_heavy_run
draw::via1 $x_s2 $y_heavy_run
draw::rect m1 $x_s2 [expr {$y_heavy_run - 0.15}] $x [expr {$y_heavy_run + 0.15}]

# heavy up from its run to stage 3's pad
lassign [s3_pad heavy] x
stub $x $y_heavy_run
draw::via1 $x $y_heavy_run

# GUARD RING
# Tied through 2 x 2 via1 and via2 to the left end of the lower vss track and
# to the right end of the upper one. The low-pass's rings reach the guard
# ring's right side on metal2, because a metal1 join made one polygon of both
# rings' straps that doc/layout_counts.py read as shorting ni and inp to vss.
set y_guard [expr {[lindex [lpf_pad size] 1] + 1.5}]
foreach xy [dict get $adfbamp_lpf_pads vss] {
    lassign [draw::at $lpf {*}$xy] x y
    foreach dy {-0.3 0.3} {
        draw::via1 $x [expr {$y + $dy}]
        draw::via1 116.0 [expr {$y + $dy}]
    }
    draw::rect m2 [expr {$x - 0.2}] [expr {$y - 0.6}] 116.2 [expr {$y + 0.6}]
}
draw::kit subconn_guard_draw -4.5 -37.5 116.0 $y_guard
draw::strap_ring -4.5 -37.5 116.0 $y_guard
draw::via1 -2.0 -37.5 2
draw::rect m2 -2.39 -37.5 -1.61 $y_vss_fb
draw::via2 -2.0 $y_vss_fb 2 2
draw::rect m3 112.0 [expr {$y_vss - 0.6}] 115.7 [expr {$y_vss + 0.6}]
draw::via2 115.3 $y_vss 2 2
draw::via1 115.3 $y_vss 2
draw::rect m1 115.3 [expr {$y_vss - 0.115}] 116.0 [expr {$y_vss + 0.115}]

# LABELS
# Ports, and the nets v1, v2, ni, vf, nr, ramp and vmid for probing, are
# labelled in this cell.
port_pin vdd m3 0.0 $y_vdd
port_pin vss m3 0.0 $y_vss
port_pin inp m3 -2.7 [lindex [lpf_pad inp] 1]
port_pin inn m3 -2.7 [lindex [s1_pad inn] 1]
port_pin out m3 110.0 $y_out
port_pin ibias m3 10.0 $y_ibias
port_pin heavy m3 -3.6 $y_heavy
pin v1 m3 40.0 $y_v1
pin v2 m3 40.0 $y_v2
pin ni m4 -1.5 30.0
pin ramp m3 [expr {[lindex [fb_pad ramp] 0] + 0.6}] [lindex [fb_pad ramp] 1]
pin vmid m3 [expr {[lindex [fb_pad vmid] 0] + 0.6}] [lindex [fb_pad vmid] 1]

# vf and nr live inside the feedback block, so a copy of the block's own label
# shape is painted here and labelled in this cell.
foreach net {nr vf} {
    lassign [dict get $adfbamp_fb_probes $net] layer x0 y0 x1 y1
    draw::rect $layer {*}[draw::at $fb $x0 $y0] {*}[draw::at $fb $x1 $y1]
    label $net c $layer
}

# OUTPUT
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
