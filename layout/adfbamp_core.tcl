set here [file dirname [file normalize [info script]]]
foreach block {adfbamp_stage1 adfbamp_stage2 adfbamp_stage3 adfbamp_fb adfbamp_diode} {
    source [file join $here $block.tcl]
}
set output [expr {[info exists env(ADFBAMP_GDS)] ? $env(ADFBAMP_GDS) : "build/layout/adfbamp_core.gds"}]

# BLOCKS
drc off
snap internal
foreach block {adfbamp_stage1 adfbamp_stage2 adfbamp_stage3 adfbamp_fb adfbamp_diode} {
    draw_$block
}

cellname create adfbamp_core
load adfbamp_core
snap internal

# Coordinates are in um.
proc area {x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}
proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}
proc place {cell name x y} {
    area $x $y $x $y
    getcell $cell
    identify $name
    select clear
}

# A via3 (0.32 um, the kit's contact size in Magic) on a metal3 pad or track, and a metal4 riser between two of them
proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc riser {x y0 y1 {width 0.6}} {
    via3 $x $y0
    via3 $x $y1
    set half [expr {$width / 2.0}]
    rect m4 [expr {$x - $half}] [expr {min($y0, $y1) - 0.3}] [expr {$x + $half}] [expr {max($y0, $y1) + 0.3}]
}
proc track {y x0 x1 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}
proc pin {name layer x y} {
    area [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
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
    rect m3 $xa [expr {$ya - 0.3}] [expr {$x + 0.3}] [expr {$ya + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {min($ya, $yb) - 0.3}] [expr {$x + 0.3}] [expr {max($ya, $yb) + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] $xb [expr {$yb + 0.3}]
    riser $x [expr {abs($ya - $track) < abs($yb - $track) ? $ya : $yb}] $track
}
proc stack {x y} {
    foreach {kind half} {mcon 0.085 via1 0.13} {
        area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        sky130::${kind}_draw
    }
}

# PLACEMENT
# The gain stages sit in one row in signal order, with the feedback block below
# a channel of metal3 tracks. Stage pads on the row's bottom edge rise to the
# tracks on metal4.
set s1 {0 0}
set s2 {33.0 0}
set s3 {69.2 0}
set fb {18.5 -30.85}
set diode {8.0 -25.0}
place adfbamp_stage1 x1 {*}$s1
place adfbamp_stage2 x2 {*}$s2
place adfbamp_stage3 x3 {*}$s3
place adfbamp_fb xf {*}$fb
place adfbamp_diode xm0 {*}$diode

proc at {origin x y} {
    list [expr {[lindex $origin 0] + $x}] [expr {[lindex $origin 1] + $y}]
}

# TRACKS
set y_vdd 29.0
set y_vss -1.8
set y_ibias -3.6
set y_v1 -4.8
set y_v2 -6.0
set y_out -7.4
set y_inp -8.8
set y_vdd_fb -10.4
set y_vss_fb -32.65

track $y_vdd -2.5 114.1 1.6
track $y_vss -3.9 112.0 1.2
track $y_ibias 9.0 71.0
track $y_v1 31.6 59.2
track $y_v2 25.885 67.9
track $y_out 18.2 112.0 1.0
track $y_inp -1.8 17.8
track $y_vdd_fb 31.6 114.1 1.2
track $y_vss_fb -3.9 34.0 1.2

# SUPPLIES
# Pads on the row's bottom edge reach the vss track on metal3. The other
# supplies rise on metal4, and both pairs of tracks are joined at the ends.
foreach {origin x y} [list $s1 15.55 22.85 $s2 21.39 13.895 $s3 21.065 26.315] {
    riser {*}[at $origin $x $y] $y_vdd
}
foreach {origin x} [list $s1 3.0 $s2 5.0 $s3 21.065] {
    set x [lindex [at $origin $x 0] 0]
    rect m3 [expr {$x - 0.5}] $y_vss [expr {$x + 0.5}] 0.6
}
riser {*}[at $fb 13.4 18.35] $y_vdd_fb
riser 113.5 $y_vdd_fb $y_vdd
set x [lindex [at $fb 12.5 0] 0]
rect m3 [expr {$x - 0.5}] $y_vss_fb [expr {$x + 0.5}] [expr {[lindex $fb 1] + 0.5}]
set x [lindex [at $diode 2.945 0] 0]
rect m3 [expr {$x - 0.5}] $y_vss_fb [expr {$x + 0.5}] [expr {[lindex $diode 1] + 0.6}]
riser -3.5 $y_vss_fb $y_vss

# BIAS
riser {*}[at $s1 16.695 0.6] $y_ibias
riser {*}[at $s2 13.23 0.6] $y_ibias
riser {*}[at $s3 0.6 8.4] $y_ibias
riser {*}[at $diode 2.945 3.94] $y_ibias
lassign [at $fb 0.5 2.1] x y
rect m3 15.2 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
riser 15.5 $y $y_ibias

# V1
# Stage 1 to stage 2 in the gap between them, then down to the MOSCAP's gate
jog [at $s1 30.2 13.1] [at $s2 0.6 11.945] 31.9 $y_v1
riser {*}[at $fb 40.4 17.935] $y_v1

# V2
jog [at $s2 32.5 9.075] [at $s3 0.6 20.935] 67.6 $y_v2
riser {*}[at $fb 7.685 18.35] $y_v2

# OUTPUT
riser {*}[at $s3 41.25 13.645] $y_out 1.0
lassign [at $fb 0.5 10.025] x y
rect m3 18.2 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
riser 18.5 $y $y_out

# INPUTS
lassign [at $fb 0.5 4.475] x y
rect m3 17.2 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
riser 17.5 $y $y_inp
lassign [at $s1 0.6 8.275] x y
rect m3 -1.8 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
riser -1.5 $y $y_inp
lassign [at $s1 0.6 12.125] x y
rect m3 -3.0 [expr {$y - 0.3}] $x [expr {$y + 0.3}]

# GUARD RING
area -4.5 -35.0 116.0 31.5
sky130::subconn_guard_draw
stack 0.0 -35.0
rect m2 -0.3 -35.3 0.3 [expr {$y_vss_fb + 0.3}]
area -0.14 [expr {$y_vss_fb - 0.14}] 0.14 [expr {$y_vss_fb + 0.14}]
sky130::via2_draw

# LABELS
# Ports, and the nets v1, v2, vf and nr for probing, are labelled in this cell.
port_pin vdd m3 0.0 $y_vdd
port_pin vss m3 0.0 $y_vss
port_pin inp m3 0.0 $y_inp
port_pin inn m3 -2.7 [lindex [at $s1 0 12.125] 1]
port_pin out m3 110.0 $y_out
port_pin ibias m3 10.0 $y_ibias
pin v1 m3 40.0 $y_v1
pin v2 m3 40.0 $y_v2

# vf and nr live inside the feedback block, so a copy of the block's own label
# shape is painted here and labelled in this cell.
foreach net {nr vf} {
    lassign [dict get $adfbamp_fb_probes $net] layer x0 y0 x1 y1
    rect $layer {*}[at $fb $x0 $y0] {*}[at $fb $x1 $y1]
    label $net c $layer
}

# OUTPUT
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
