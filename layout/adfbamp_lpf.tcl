source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_lpf {} {
    # Coordinates are in um from the lower left corner of the lower MOSCAP
    # row's ring, on its centre lines, which is also the cell's origin.
    set units [units]
    units internal
    set caller [cellname list window]
    draw::cell adfbamp_lpf
    draw::frame

    # FLOORPLAN
    set finger_w 8
    set finger_l 10
    set fingers 11                 ;# a row
    set pitch [expr {$finger_l + 0.29}]
    set ring_w [expr {$fingers * $pitch + 1.14}]
    set ring_h [expr {$finger_w + 1.26}]
    set ring_left 0
    set ring_right $ring_w
    set row_y [list 0 $ring_h]     ;# lower ring side of each row
    set res_y [expr {2 * $ring_h + 1.0}]
    set res_w 36.79
    set res_h 2.99
    set x_ni -2.0                  ;# ni column
    set x_edge -3.5

    # MOSCAP
    # Two rows of eleven fingers, gate contacts on top. The rows share one side
    # of their rings, so that every finger has a tap along both of its long
    # edges. The upper row is generated first: both are generated at the
    # origin, where the lower one belongs, and Magic refuses to place a cell on
    # an exact copy of itself.
    set params [list w $finger_w l $finger_l nf $fingers guard 1 topc 1 botc 0]
    set x_gate [expr {$ring_left + $ring_w / 2.0}]
    foreach y [lreverse $row_y] name {rowtop rowbottom} {
        draw::device_by_gate $name sky130_fd_pr__nfet_01v8 $params $x_gate [expr {$y + 0.475 + $finger_w / 2.0}]
    }

    # RESISTOR
    # Two 31.5 um segments side by side, in series through a metal1 bridge on
    # the right. inp enters the upper segment on the left and ni leaves the
    # lower one there.
    draw::device_at resistor sky130_fd_pr__res_high_po_0p69 [expr {$ring_left - 0.265}] [expr {$res_y - 0.265}] \
        {w 0.69 l 31.5 nx 2 guard 1} 90
    set y_ni [expr {$res_y + 0.91}]
    set y_inp [expr {$res_y + 2.08}]
    set x_head [expr {$ring_left + 1.6475}]
    set x_bridge [expr {$ring_left + $res_w - 1.6475}]
    draw::rect m1 [expr {$x_bridge - 1.0}] [expr {$y_ni - 0.295}] [expr {$x_bridge + 1.0}] [expr {$y_inp + 0.295}]

    # RINGS
    # The shared side is strapped by both rows, and the resistor's ring is
    # joined to the row below it on metal1.
    foreach y $row_y {
        draw::strap_ring $ring_left $y $ring_right [expr {$y + $ring_h}]
    }
    draw::strap_ring $ring_left $res_y [expr {$ring_left + $res_w}] [expr {$res_y + $res_h}]
    foreach x {12.0 24.0} {
        draw::rect m1 [expr {$x - 0.5}] [expr {2 * $ring_h}] [expr {$x + 0.5}] $res_y
    }

    # CHANNEL
    # Every strip is tied on li to the ring side below it.
    foreach y $row_y {
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$ring_left + 0.57 + $k * $pitch}]
            draw::rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.6}]
        }
    }

    # NI
    # Each row's gate contacts are joined by a metal1 bar over the strips, which
    # leaves on metal2 across the ring to the ni column.
    set x_via [expr {$ring_left + 0.715 + $finger_l / 2.0}]
    foreach y $row_y {
        set y_bar [expr {$y + 0.475 + $finger_w + 0.275}]
        draw::rect m1 [expr {$ring_left + 0.735}] [expr {$y_bar - 0.115}] [expr {$ring_right - 0.735}] [expr {$y_bar + 0.115}]
        draw::via1 $x_via $y_bar
        draw::rect m2 [expr {$x_ni - 0.2}] [expr {$y_bar - 0.2}] [expr {$x_via + 0.13}] [expr {$y_bar + 0.2}]
        lappend y_bars $y_bar
    }
    draw::via1 $x_head $y_ni
    draw::rect m2 [expr {$x_ni - 0.2}] [expr {$y_ni - 0.2}] [expr {$x_head + 0.13}] [expr {$y_ni + 0.2}]
    draw::rect m2 [expr {$x_ni - 0.2}] [lindex $y_bars 0] [expr {$x_ni + 0.2}] $y_ni

    # INP
    draw::via1 $x_head $y_inp
    draw::via2 $x_head $y_inp

    # PORT PADS
    # ni's pad lies on its column at the lower gate bar, inp's at the left edge
    set y_pad [lindex $y_bars 0]
    set ::adfbamp_lpf_pads [dict create]
    draw::rect m3 $x_edge [expr {$y_inp - 0.3}] [expr {$x_head + 0.37}] [expr {$y_inp + 0.3}]
    foreach {name x0 y0 x1 y1} [list \
            inp $x_edge [expr {$y_inp - 0.3}] [expr {$x_edge + 0.6}] [expr {$y_inp + 0.3}] \
            ni [expr {$x_ni - 0.4}] [expr {$y_pad - 0.4}] [expr {$x_ni + 0.4}] [expr {$y_pad + 0.4}]] {
        if {$name eq "ni"} {
            draw::port_pad $name $x0 $y0 $x1 $y1
        } else {
            draw::rect m3 $x0 $y0 $x1 $y1
            label $name c metal3
            port make
        }
        dict set ::adfbamp_lpf_pads $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    foreach y $row_y {
        dict lappend ::adfbamp_lpf_pads vss [list $ring_right [expr {$y + $ring_h / 2.0}]]
    }
    draw::area [expr {$ring_right - 0.1}] [expr {$ring_h / 2.0 - 0.2}] [expr {$ring_right + 0.1}] [expr {$ring_h / 2.0 + 0.2}]
    label vss c metal1
    port make
    port use ground
    dict set ::adfbamp_lpf_pads size [list $ring_right [expr {$res_y + $res_h}]]

    select clear
    if {$caller ni {adfbamp_lpf (UNNAMED) ""}} {
        load $caller
    }
    units {*}$units
    return adfbamp_lpf
}
