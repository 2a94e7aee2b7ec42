source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_diode {} {
    set cell adfbamp_diode

    # Coordinates are in nm and every value is a multiple of 5 nm.
    draw::cell $cell
    draw::frame 0.001

    # GRID
    # XM0 is two fingers of finger_w by finger_l. The generator's device then
    # spans 2 l + 0.87 um by w + 0.57 um, with its diffusion strips from 0.19 um
    # to w + 0.07 um above its lower edge and its columns S D S at 0.145 um,
    # l + 0.435 um and 2 l + 0.725 um from its left edge.
    set finger_w 2000
    set finger_l 2000
    set device_w [expr {2 * $finger_l + 870}]
    set device_h [expr {$finger_w + 570}]
    set dx 510                    ;# device left edge
    set dy 970                    ;# device lower edge
    set width [expr {$device_w + 2 * $dx}]
    set height [expr {$dy + $device_h + 1000}]
    set ring_left 85
    set ring_right [expr {$width - 85}]
    set ring_bottom 600
    set ring_top [expr {$height - 600}]
    set x_source0 [expr {$dx + 145}]
    set x_drain [expr {$dx + $finger_l + 435}]
    set x_source1 [expr {$dx + 2 * $finger_l + 725}]

    # DEVICE
    # Gate contacts on top only, so the sources drop straight to the ring.
    draw::device_centred XM0 sky130_fd_pr__nfet_01v8 $x_drain [expr {$dy + $device_h / 2}] \
        [list w [expr {$finger_w / 1000.0}] l [expr {$finger_l / 1000.0}] nf 2 guard 0 topc 1 botc 0 viagate 0]

    # GUARD RING
    draw::kit subconn_guard_draw $ring_left $ring_bottom $ring_right $ring_top
    draw::strap_ring $ring_left $ring_bottom $ring_right $ring_top

    # DIODE CONNECTION
    set y_gate [expr {$dy + $finger_w + 405}]
    draw::rect li [expr {$dx + 370}] [expr {$y_gate - 85}] [expr {$dx + 2 * $finger_l + 500}] [expr {$y_gate + 85}]
    draw::rect li [expr {$x_drain - 85}] [expr {$dy + $finger_w + 70}] [expr {$x_drain + 85}] [expr {$y_gate + 85}]

    # SOURCES TO THE RING
    foreach x [list $x_source0 $x_source1] {
        draw::rect li [expr {$x - 85}] $ring_bottom [expr {$x + 85}] [expr {$dy + 230}]
    }

    # IBIAS RISER
    set y_riser [expr {$dy + $finger_w / 2 + 130}]
    draw::via1 $x_drain $y_riser
    draw::rect m2 [expr {$x_drain - 200}] [expr {$y_riser - 200}] [expr {$x_drain + 200}] $ring_top

    # SUBSTRATE STACK
    draw::via1 $x_drain $ring_bottom 2

    # PORT PADS
    # Pad centres (um from the cell origin) for the core's risers
    set pads [list \
        ibias [expr {$x_drain - 600}] [expr {$height - 1200}] [expr {$x_drain + 600}] $height \
        vss [expr {$x_drain - 600}] 0 [expr {$x_drain + 600}] 1200]
    set ::adfbamp_diode_pads [dict create]
    foreach {name px0 py0 px1 py1} $pads {
        draw::port_pad $name $px0 $py0 $px1 $py1 [expr {$name eq "vss" ? {2 2} : {2 1}}]
        dict set ::adfbamp_diode_pads $name [list [expr {($px0 + $px1) / 2000.0}] [expr {($py0 + $py1) / 2000.0}]]
    }

    select clear
    box values 0 0 0 0
}
