# FRAME
# Every coordinate is given in the frame of the block being drawn: its unit in
# um (0.001 for a block written in nm) and its origin. Shapes land on the 5 nm
# grid.
namespace eval draw {
    variable unit 1.0
    variable origin {0 0}
}

proc draw::frame {{scale 1.0} {x 0} {y 0}} {
    set ::draw::unit $scale
    set ::draw::origin [list $x $y]
}

proc draw::um {value {axis 0}} {
    variable unit
    variable origin
    format %.3fum [expr {round(($value * $unit + [lindex $origin $axis]) * 200) / 200.0}]
}

proc draw::area {x0 y0 x1 y1} {
    box values [um $x0 0] [um $y0 1] [um $x1 0] [um $y1 1]
}

proc draw::rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# The kit's box-based procedures read the box in internal units.
proc draw::kit {procedure x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    set saved [units]
    units internal
    sky130::$procedure
    units {*}$saved
}

# A rectangle centred on a point of the frame, with half sizes in um
proc draw::pad {layer x y half_x {half_y ""}} {
    variable unit
    if {$half_y eq ""} {set half_y $half_x}
    set dx [expr {$half_x / $unit}]
    set dy [expr {$half_y / $unit}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# A cell emptied for drawing
proc draw::cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
    }
    load $name
    foreach instance [cellname list childinst $name] {
        select cell $instance
        delete
    }
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# CONTACTS
# A via1 given a count n is an n x n array of cuts, and a via2 an nx by ny
# array, with their metals grown to enclose the array. Every via2 has two cuts
# at least, side by side along x unless asked otherwise.
proc draw::mcon {x y} {
    pad mcon $x $y 0.085
}

proc draw::via1 {x y {n 1}} {
    if {$n == 1} {
        pad m1 $x $y 0.16 0.2
        pad via1 $x $y 0.13
        return
    }
    set half [expr {(0.32 * $n - 0.06) / 2.0}]
    pad m1 $x $y [expr {$half + 0.03}]
    pad m2 $x $y [expr {$half + 0.03}]
    pad via1 $x $y $half
}

proc draw::via2 {x y {nx 2} {ny 1}} {
    if {$nx * $ny < 2} {
        error "a via2 of $nx by $ny cuts at $x $y; every via2 has two cuts at least"
    }
    set half_x [expr {(0.4 * $nx - 0.12) / 2.0}]
    set half_y [expr {(0.4 * $ny - 0.12) / 2.0}]
    pad m2 $x $y [expr {$half_x + 0.05}] [expr {$half_y + 0.05}]
    pad m3 $x $y [expr {$half_x + 0.03}] [expr {$half_y + 0.03}]
    pad via2 $x $y $half_x $half_y
}

# A contact of the kit's size for its kind, drawn by the kit, centred on (x, y)
proc draw::contact {kind x y} {
    variable unit
    set half [expr {[dict get {mcon 0.085 via1 0.13} $kind] / $unit}]
    kit ${kind}_draw [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A column of mcon on the diffusion strip at x, from y0 to y1
proc draw::strip {x y0 y1} {
    variable unit
    set half [expr {0.085 / $unit}]
    kit mcon_draw [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# A port pad on metal3 with a via2 of nx by ny cuts at its centre
proc draw::port_pad {name x0 y0 x1 y1 {cuts {2 1}}} {
    via2 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] {*}$cuts
    rect m3 $x0 $y0 $x1 $y1
    label $name c metal3
    port make
}

# A via3 of nx by ny cuts (0.2 um at a 0.4 um pitch) on a metal3 pad or track,
# and a metal4 riser between two of them. Supply and out risers take 2 x 2
# cuts at each end, the others two cuts along the riser.
proc draw::via3 {x y {nx 1} {ny 1}} {
    set half_x [expr {(0.4 * $nx - 0.08) / 2.0}]
    set half_y [expr {(0.4 * $ny - 0.08) / 2.0}]
    pad m3 $x $y [expr {max(0.3, $half_x + 0.04)}] [expr {max(0.3, $half_y + 0.04)}]
    pad m4 $x $y [expr {max(0.3, $half_x + 0.04)}] [expr {max(0.3, $half_y + 0.04)}]
    pad via3 $x $y $half_x $half_y
}

proc draw::riser {x y0 y1 {width 0.6} {cuts {1 2}}} {
    variable unit
    via3 $x $y0 {*}$cuts
    via3 $x $y1 {*}$cuts
    set half [expr {$width / 2.0}]
    set end [expr {0.3 / $unit}]
    rect m4 [expr {$x - $half / $unit}] [expr {min($y0, $y1) - $end}] \
        [expr {$x + $half / $unit}] [expr {max($y0, $y1) + $end}]
}

# TAP RINGS
# A side of a tap ring strapped on metal1, with an mcon column over its li.
# The side runs along axis (x or y) on the centre line at, from a to b, and
# its contacts stop ends um short of a and b. Each span of gaps is metal1 of
# another net crossing the side, which the strap clears by the metal1 spacing.
proc draw::strap {axis at a b {gaps {}} {ends 0.06}} {
    variable unit
    set clear [expr {0.14 / $unit}]
    set inner [expr {0.06 / $unit}]
    set shortest [expr {0.37 / $unit}]
    set ends [expr {$ends / $unit}]
    set pieces {}
    set start $a
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap g0 g1
        if {$g1 + $clear <= $a || $g0 - $clear >= $b} continue
        set stop [expr {$g0 - $clear}]
        if {$stop > $start} {lappend pieces [list $start $stop]}
        set start [expr {max($start, $g1 + $clear)}]
    }
    if {$b > $start} {lappend pieces [list $start $b]}
    set metal [expr {0.115 / $unit}]
    set half [expr {0.085 / $unit}]
    foreach piece $pieces {
        lassign $piece p0 p1
        if {$p1 - $p0 < $shortest} continue
        set c0 [expr {$p0 == $a ? $a + $ends : $p0 + $inner}]
        set c1 [expr {$p1 == $b ? $b - $ends : $p1 - $inner}]
        if {$axis eq "x"} {
            rect m1 $p0 [expr {$at - $metal}] $p1 [expr {$at + $metal}]
        } else {
            rect m1 [expr {$at - $metal}] $p0 [expr {$at + $metal}] $p1
        }
        if {$c1 - $c0 < 2 * $half} continue
        if {$axis eq "x"} {
            rect mcon $c0 [expr {$at - $half}] $c1 [expr {$at + $half}]
        } else {
            rect mcon [expr {$at - $half}] $c0 [expr {$at + $half}] $c1
        }
    }
}

# The four sides of a ring on the centre lines given, each with its own gaps
# (a dict of bottom, top, left and right)
proc draw::strap_ring {xl yb xr yt {gaps {}}} {
    variable unit
    set metal [expr {0.115 / $unit}]
    foreach {side axis at a b ends} [list \
            bottom x $yb [expr {$xl - $metal}] [expr {$xr + $metal}] 0.06 \
            top x $yt [expr {$xl - $metal}] [expr {$xr + $metal}] 0.06 \
            left y $xl [expr {$yb - $metal}] [expr {$yt + $metal}] 0.415 \
            right y $xr [expr {$yb - $metal}] [expr {$yt + $metal}] 0.415] {
        set side_gaps [expr {[dict exists $gaps $side] ? [dict get $gaps $side] : {}}]
        strap $axis $at $a $b $side_gaps $ends
    }
}

# A straight tap (ptap or ntap) on the centre line at, along axis from a to b,
# drawn as the kit's substrate contact is, with li and licon and a metal1
# strap. An end that meets the side of a ring is named in joined (a, b or
# both), and its tap stops there instead of running on past the contact.
proc draw::tap_strip {kind axis at a b {gaps {}} {joined {}}} {
    variable unit
    set half [expr {0.085 / $unit}]
    lassign [expr {$kind eq "ptap" ? {psc psd} : {nsc nsd}}] contact diffusion
    foreach {layer end} [list $contact 0 li 0.08 $diffusion 0.12] {
        set end_a [expr {$joined in {a both} ? 0 : $end / $unit}]
        set end_b [expr {$joined in {b both} ? 0 : $end / $unit}]
        if {$axis eq "x"} {
            rect $layer [expr {$a - $end_a}] [expr {$at - $half}] [expr {$b + $end_b}] [expr {$at + $half}]
        } else {
            rect $layer [expr {$at - $half}] [expr {$a - $end_a}] [expr {$at + $half}] [expr {$b + $end_b}]
        }
    }
    strap $axis $at $a $b $gaps
}

# Ring of taps on the centre lines given, with li, mcon and a closed metal1 ring
proc draw::ring {kind xl yb xr yt} {
    variable unit
    kit [expr {$kind eq "ntap" ? "nwell_draw" : "subconn_guard_draw"}] $xl $yb $xr $yt
    set inset [expr {0.3 / $unit}]
    set half [expr {0.085 / $unit}]
    set metal [expr {0.115 / $unit}]
    foreach y [list $yb $yt] {
        rect mcon [expr {$xl + $inset}] [expr {$y - $half}] [expr {$xr - $inset}] [expr {$y + $half}]
        rect m1 [expr {$xl - $metal}] [expr {$y - $metal}] [expr {$xr + $metal}] [expr {$y + $metal}]
    }
    foreach x [list $xl $xr] {
        rect mcon [expr {$x - $half}] [expr {$yb + $inset}] [expr {$x + $half}] [expr {$yt - $inset}]
        rect m1 [expr {$x - $metal}] [expr {$yb - $metal}] [expr {$x + $metal}] [expr {$yt + $metal}]
    }
}

# DEVICES
# Each generated device is placed by a different handle: its bounding box,
# its first contact strip or its gate. The procedures work in internal units
# and leave the units as they found them.

# The device generated with the box at (at, at) um, selected; returns its
# bounding box in internal units
proc draw::generate {name device params at} {
    box values ${at}um ${at}um ${at}um ${at}um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    select bbox
}

# Bounding box centred on (x, y), then flattened into the cell
proc draw::device_centred {name device x y params} {
    variable unit
    variable origin
    set saved [units]
    units internal
    set bb [generate $name $device $params 0]
    set hw [expr {[magic::i2u [expr {[lindex $bb 2] - [lindex $bb 0]}]] / 2.0}]
    set hh [expr {[magic::i2u [expr {[lindex $bb 3] - [lindex $bb 1]}]] / 2.0}]
    box values {*}$bb
    move to [format %.4fum [expr {$x * $unit + [lindex $origin 0] - $hw}]] \
        [format %.4fum [expr {$y * $unit + [lindex $origin 1] - $hh}]]
    select cell $name
    flatten -doinplace
    select clear
    units {*}$saved
}

# First contact strip (layer contact) centred on x0, diffusion starting at y0.
# The device is generated far away first, so that the contact search finds it
# alone.
proc draw::device_by_strip {name device contact x0 y0 params} {
    variable unit
    variable origin
    set saved [units]
    units internal
    set bb [generate $name $device $params -1000]
    box values {*}$bb
    select area $contact
    set cb [select bbox]
    set dx [expr {$x0 * $unit + [lindex $origin 0] - ([magic::i2u [lindex $cb 0]] + 0.085)}]
    set dy [expr {$y0 * $unit + [lindex $origin 1] - ([magic::i2u [lindex $cb 1]] - 0.06)}]
    select cell $name
    box values {*}$bb
    move to [format %.3fum [expr {round(([magic::i2u [lindex $bb 0]] + $dx) * 200) / 200.0}]] \
        [format %.3fum [expr {round(([magic::i2u [lindex $bb 1]] + $dy) * 200) / 200.0}]]
    select clear
    units {*}$saved
}

# Centre of the channel area on (x, y), optionally flattened into the cell.
# The channel layer is named after the device (nfet, pfetlvt and so on).
proc draw::device_by_gate {name device params x y {flat 0}} {
    variable unit
    variable origin
    set saved [units]
    units internal
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    pushstack [instance list celldef $name]
    select top cell
    set whole [box values]
    box values -1000000 -1000000 1000000 1000000
    select area [string map {sky130_fd_pr__ "" _01v8 "" _ ""} $device]
    set gate [select bbox]
    select clear
    popstack
    set dx [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0 - [lindex $whole 0]}]
    set dy [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0 - [lindex $whole 1]}]
    select cell $name
    move to [expr {round(($x * $unit + [lindex $origin 0]) * 200 - $dx)}]i \
        [expr {round(($y * $unit + [lindex $origin 1]) * 200 - $dy)}]i
    if {$flat} {
        select cell $name
        flatten -doinplace
    }
    select clear
    units {*}$saved
}

# Lower left corner of the bounding box on (x, y), after an optional turn.
# The device is generated far away first, so that it lands on nothing.
proc draw::device_at {name device x y params {angle 0}} {
    set saved [units]
    units internal
    generate $name $device $params -900
    if {$angle != 0} {rotate $angle}
    set bb [select bbox]
    box values {*}$bb
    move to [um $x 0] [um $y 1]
    select clear
    units {*}$saved
}

# A point of a subcell placed at origin
proc draw::at {origin x y} {
    list [expr {[lindex $origin 0] + $x}] [expr {[lindex $origin 1] + $y}]
}

# A subcell with the lower left corner of its bounding box, or its own origin,
# on (x, y)
proc draw::subcell {cell name x y {handle corner}} {
    area $x $y $x $y
    if {$handle eq "origin"} {
        getcell $cell child 0 0
    } else {
        getcell $cell
    }
    identify $name
    select clear
}
