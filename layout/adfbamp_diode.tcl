source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_diode {} {
    set cell adfbamp_diode

    # Coordinates are in nm and every value is a multiple of 5 nm.
    draw::cell $cell
    draw::frame 0.001

    # GRID
    # XM0 and XM0B are eight fingers of finger_w by finger_l on one diffusion.
    # The generator's device then spans 8 l + 2.61 um by w + 0.57 um, with its
    # contact strips from 0.19 um to w + 0.07 um above its lower edge and strip
    # k at 0.145 um + k (l + 0.29 um) from its left edge. The strips read vss,
    # d0, vss, d0, ibias, d0, ibias, d0, vss, so that XM0B has the first three
    # fingers and the last, and XM0 the four in between, as in stage 3's
    # reference.
    set finger_w 2050
    set finger_l 2000
    set fingers 8
    set pitch [expr {$finger_l + 290}]
    set nets {vss d0 vss d0 ibias d0 ibias d0 vss}
    set device_w [expr {$fingers * $pitch + 290}]
    set device_h [expr {$finger_w + 570}]
    set dx 510                    ;# device left edge
    set dy 970                    ;# device lower edge
    set width [expr {$device_w + 2 * $dx}]
    set height [expr {$dy + $device_h + 1000}]
    set ring_left 85
    set ring_right [expr {$width - 85}]
    set ring_bottom 600
    set ring_top [expr {$height - 600}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip($k) [expr {$dx + 145 + $k * $pitch}]
    }
    set x_ibias $strip(6)         ;# riser and pads

    # DEVICE
    # Gate contacts on top only, so the sources drop straight to the ring.
    draw::device_centred XM0 sky130_fd_pr__nfet_01v8 [expr {$dx + $device_w / 2}] [expr {$dy + $device_h / 2}] \
        [list w [expr {$finger_w / 1000.0}] l [expr {$finger_l / 1000.0}] nf $fingers guard 0 topc 1 botc 0 viagate 0]

    # GUARD RING
    draw::kit subconn_guard_draw $ring_left $ring_bottom $ring_right $ring_top
    draw::strap_ring $ring_left $ring_bottom $ring_right $ring_top

    # GATE BAR AND DIODE CONNECTION
    # The li bar runs over the inner strips, 0.17 um above their contacts.
    set y_gate [expr {$dy + $finger_w + 405}]
    draw::rect li [expr {$dx + 370}] [expr {$y_gate - 85}] [expr {$dx + $device_w - 370}] [expr {$y_gate + 85}]
    set y_d0 [expr {$dy + 440}]
    set y_top [expr {$dy + $finger_w - 180}]
    set d0 {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x $strip($k)
        switch [lindex $nets $k] {
            ibias {
                draw::rect li [expr {$x - 85}] [expr {$dy + $finger_w + 70}] [expr {$x + 85}] [expr {$y_gate + 85}]
            }
            vss {
                draw::rect li [expr {$x - 85}] $ring_bottom [expr {$x + 85}] [expr {$dy + 230}]
            }
            d0 {
                draw::via1 $x $y_d0
                lappend d0 $x
            }
        }
    }

    # D0
    draw::rect m2 [expr {[lindex $d0 0] - 200}] [expr {$y_d0 - 200}] [expr {[lindex $d0 end] + 200}] [expr {$y_d0 + 200}]

    # IBIAS RISER
    draw::via1 $x_ibias $y_top
    draw::rect m2 [expr {$x_ibias - 200}] [expr {$y_top - 200}] [expr {$x_ibias + 200}] $ring_top

    # SUBSTRATE STACK
    draw::via1 $x_ibias $ring_bottom 2

    # PORT PADS
    # Pad centres (um from the cell origin) for the core's risers
    set pads [list \
        ibias [expr {$x_ibias - 600}] [expr {$height - 1200}] [expr {$x_ibias + 600}] $height \
        vss [expr {$x_ibias - 600}] 0 [expr {$x_ibias + 600}] 1200]
    set ::adfbamp_diode_pads [dict create]
    foreach {name px0 py0 px1 py1} $pads {
        draw::port_pad $name $px0 $py0 $px1 $py1 [expr {$name eq "vss" ? {2 2} : {2 1}}]
        dict set ::adfbamp_diode_pads $name [list [expr {($px0 + $px1) / 2000.0}] [expr {($py0 + $py1) / 2000.0}]]
    }

    select clear
    box values 0 0 0 0
}
