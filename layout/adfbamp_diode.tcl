proc draw_adfbamp_diode {} {
    set cell adfbamp_diode

    # CELL
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        cellname create $cell
    }
    load $cell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Coordinates are in nm and every value is a multiple of 5 nm.
    set area {{x0 y0 x1 y1} {
        box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [expr {$v / 1000.0}]}]
    }}
    set rect {{layer x0 y0 x1 y1} {
        box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [expr {$v / 1000.0}]}]
        paint $layer
    }}

    # The instance is moved by its bounding box, because the generator's
    # origin shifts with the choice of gate contacts.
    set place {{name device x y params} {
        box values 0 0 0 0
        magic::gencell sky130::$device $name {*}$params
        select cell $name
        set bb [select bbox]
        set hw [expr {[magic::i2u [expr {[lindex $bb 2] - [lindex $bb 0]}]] / 2.0}]
        set hh [expr {[magic::i2u [expr {[lindex $bb 3] - [lindex $bb 1]}]] / 2.0}]
        box values {*}$bb
        move to [format %.4fum [expr {$x / 1000.0 - $hw}]] [format %.4fum [expr {$y / 1000.0 - $hh}]]
        select cell $name
        flatten -doinplace
        select clear
    }}

    # VIAS
    set via1 {{x y} {
        upvar 1 rect rect
        apply $rect m1 [expr {$x - 160}] [expr {$y - 200}] [expr {$x + 160}] [expr {$y + 200}]
        apply $rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
    }}
    set mcon {{x y} {
        upvar 1 rect rect
        apply $rect mcon [expr {$x - 85}] [expr {$y - 85}] [expr {$x + 85}] [expr {$y + 85}]
    }}
    set via2 {{x y} {
        upvar 1 rect rect
        apply $rect m2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
        apply $rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
    }}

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
    apply $place XM0 sky130_fd_pr__nfet_01v8 $x_drain [expr {$dy + 1285}] \
        {w 2 l 2 nf 2 guard 0 topc 1 botc 0 viagate 0}

    # GUARD RING
    apply $area $ring_left $ring_bottom $ring_right $ring_top
    sky130::subconn_guard_draw

    # DIODE CONNECTION
    set y_gate [expr {$dy + 2405}]
    apply $rect li [expr {$dx + 370}] [expr {$y_gate - 85}] [expr {$dx + 4500}] [expr {$y_gate + 85}]
    apply $rect li [expr {$x_drain - 85}] [expr {$dy + 2070}] [expr {$x_drain + 85}] [expr {$y_gate + 85}]

    # SOURCES TO THE RING
    foreach x [list $x_source0 $x_source1] {
        apply $rect li [expr {$x - 85}] $ring_bottom [expr {$x + 85}] [expr {$dy + 230}]
    }

    # IBIAS RISER
    set y_riser [expr {$dy + 1130}]
    apply $via1 $x_drain $y_riser
    apply $rect m2 [expr {$x_drain - 200}] [expr {$y_riser - 200}] [expr {$x_drain + 200}] $ring_top

    # SUBSTRATE STACK
    apply $mcon $x_drain $ring_bottom
    apply $via1 $x_drain $ring_bottom

    # PORT PADS
    set pads [list \
        ibias [expr {$x_drain - 600}] [expr {$height - 1200}] [expr {$x_drain + 600}] $height \
        vss [expr {$x_drain - 600}] 0 [expr {$x_drain + 600}] 1200]
    foreach {name px0 py0 px1 py1} $pads {
        set cx [expr {($px0 + $px1) / 2}]
        set cy [expr {($py0 + $py1) / 2}]
        apply $via2 $cx $cy
        apply $rect m3 $px0 $py0 $px1 $py1
        label $name c metal3
        port make
    }

    select clear
    box values 0 0 0 0
}
