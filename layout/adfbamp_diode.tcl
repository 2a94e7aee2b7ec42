source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_diode {} {
    set cell adfbamp_diode

    # Coordinates are in nm and every value is a multiple of 5 nm.
    draw::cell $cell
    draw::frame 0.001

    # GRID
    # The device spans 4.87 um by 2.57 um with its diffusion from 0.13 um
    # to 2.13 um above its lower edge. Columns S D S sit at 0.145 um,
    # 2.435 um and 4.725 um from its left edge.
    set dx 510                    ;# device left edge
    set dy 970                    ;# device lower edge
    set width 5890
    set height 4540
    set ring_left 85
    set ring_right [expr {$width - 85}]
    set ring_bottom 600
    set ring_top 3940
    set x_drain [expr {$dx + 2435}]
    set x_source0 [expr {$dx + 145}]
    set x_source1 [expr {$dx + 4725}]

    # DEVICE
    # Gate contacts on top only, so the sources drop straight to the ring.
    draw::device_centred XM0 sky130_fd_pr__nfet_01v8 $x_drain [expr {$dy + 1285}] \
        {w 2 l 2 nf 2 guard 0 topc 1 botc 0 viagate 0}

    # GUARD RING
    draw::kit subconn_guard_draw $ring_left $ring_bottom $ring_right $ring_top
    draw::strap_ring $ring_left $ring_bottom $ring_right $ring_top

    # DIODE CONNECTION
    set y_gate [expr {$dy + 2405}]
    draw::rect li [expr {$dx + 370}] [expr {$y_gate - 85}] [expr {$dx + 4500}] [expr {$y_gate + 85}]
    draw::rect li [expr {$x_drain - 85}] [expr {$dy + 2070}] [expr {$x_drain + 85}] [expr {$y_gate + 85}]

    # SOURCES TO THE RING
    foreach x [list $x_source0 $x_source1] {
        draw::rect li [expr {$x - 85}] $ring_bottom [expr {$x + 85}] [expr {$dy + 230}]
    }

    # IBIAS RISER
    set y_riser [expr {$dy + 1130}]
    draw::via1 $x_drain $y_riser
    draw::rect m2 [expr {$x_drain - 200}] [expr {$y_riser - 200}] [expr {$x_drain + 200}] $ring_top

    # SUBSTRATE STACK
    draw::via1 $x_drain $ring_bottom 2

    # PORT PADS
    set pads [list \
        ibias [expr {$x_drain - 600}] [expr {$height - 1200}] [expr {$x_drain + 600}] $height \
        vss [expr {$x_drain - 600}] 0 [expr {$x_drain + 600}] 1200]
    foreach {name px0 py0 px1 py1} $pads {
        draw::port_pad $name $px0 $py0 $px1 $py1 [expr {$name eq "vss" ? {2 2} : {2 1}}]
    }

    select clear
    box values 0 0 0 0
}
