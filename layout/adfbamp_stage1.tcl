proc draw_adfbamp_stage1 {} {
    set cell adfbamp_stage1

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

    # The generators centre each device on its origin when both gate
    # contacts are drawn, so the instance is moved by its bounding box.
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
    set pitch 2790                ;# l plus twice the 0.145 um gate to contact centre
    set x0 1600                   ;# column 0
    for {set k 0} {$k <= 10} {incr k} {
        set col($k) [expr {$x0 + $k * $pitch}]
    }
    for {set j 0} {$j < 10} {incr j} {
        set gate($j) [expr {$col($j) + $pitch / 2}]
    }
    set width 30800
    set height 18450
    set ring_left [expr {$col(0) - 570}]
    set ring_right [expr {$col(10) + 570}]
    set psub_bottom 600
    set psub_top 7600
    set nwell_bottom 8565
    set nwell_top 17850
    set y_tail 2000               ;# XM5 centre
    set y_pair 5200               ;# input pair centre
    set y_mirror 13200            ;# mirror centre

    # INPUT PAIR
    # Columns 1 to 9 alternate tail and drain, so the pairs of fingers
    # read D1 XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1 D2 around one centroid.
    set nparams {w 2.5 l 2.5 guard 0 topc 1 botc 1 viagate 0}
    apply $place DN1 sky130_fd_pr__nfet_01v8 $gate(0) $y_pair [list nf 1 {*}$nparams]
    apply $place XM1A sky130_fd_pr__nfet_01v8 $col(2) $y_pair [list nf 2 {*}$nparams]
    apply $place XM2 sky130_fd_pr__nfet_01v8 $col(5) $y_pair [list nf 4 {*}$nparams]
    apply $place XM1B sky130_fd_pr__nfet_01v8 $col(8) $y_pair [list nf 2 {*}$nparams]
    apply $place DN2 sky130_fd_pr__nfet_01v8 $gate(9) $y_pair [list nf 1 {*}$nparams]

    # TAIL
    set x_tail [expr {$col(5) + 1145}]
    apply $place XM5 sky130_fd_pr__nfet_01v8 $x_tail $y_tail {w 1 l 2 nf 1 guard 0 topc 1 botc 1 viagate 0}

    # MIRROR
    # Same columns as the pair, XM3 (diode) on the outer pairs of fingers.
    set pparams {w 7.5 l 2.5 guard 0 topc 1 botc 1 viagate 0}
    apply $place DP1 sky130_fd_pr__pfet_01v8_lvt $gate(0) $y_mirror [list nf 1 {*}$pparams]
    apply $place XM3A sky130_fd_pr__pfet_01v8_lvt $col(2) $y_mirror [list nf 2 {*}$pparams]
    apply $place XM4 sky130_fd_pr__pfet_01v8_lvt $col(5) $y_mirror [list nf 4 {*}$pparams]
    apply $place XM3B sky130_fd_pr__pfet_01v8_lvt $col(8) $y_mirror [list nf 2 {*}$pparams]
    apply $place DP2 sky130_fd_pr__pfet_01v8_lvt $gate(9) $y_mirror [list nf 1 {*}$pparams]

    # GUARD RINGS
    apply $area $ring_left $psub_bottom $ring_right $psub_top
    sky130::subconn_guard_draw
    apply $area $ring_left $nwell_bottom $ring_right $nwell_top
    sky130::nwell_draw

    # GATE STRAPS
    # Pair gate contacts sit 0.275 um off the diffusion, mirror ones 0.32 um.
    # The inp and inn straps run 0.2 um outside the contact rows and pick up
    # their own fingers through short stubs.
    set nbot [expr {$y_pair - 1250 - 275}]
    set ntop [expr {$y_pair + 1250 + 275}]
    set y_inp [expr {$nbot - 85 - 200 - 115}]
    set y_inn [expr {$ntop + 85 + 200 + 115}]
    apply $rect li [expr {$gate(1) - 300}] [expr {$y_inp - 115}] [expr {$gate(8) + 300}] [expr {$y_inp + 115}]
    foreach j {1 2 7 8} {
        apply $rect li [expr {$gate($j) - 300}] $y_inp [expr {$gate($j) + 300}] $nbot
    }
    apply $rect li [expr {$gate(3) - 300}] [expr {$y_inn - 115}] [expr {$gate(6) + 300}] [expr {$y_inn + 115}]
    foreach j {3 4 5 6} {
        apply $rect li [expr {$gate($j) - 300}] $ntop [expr {$gate($j) + 300}] $y_inn
    }

    set pbot [expr {$y_mirror - 3750 - 320}]
    set ptop [expr {$y_mirror + 3750 + 320}]
    apply $rect li [expr {$gate(1) - 1250}] [expr {$pbot - 85}] [expr {$gate(8) + 1250}] [expr {$pbot + 85}]

    # DUMMY GATES
    # The pair dummies have gate, source and drain on tail, so the diffusion
    # stays continuous to the row ends and LVS drops them as shorted.
    apply $rect li [expr {$col(0) - 85}] [expr {$y_pair + 1150}] [expr {$col(0) + 200}] [expr {$ntop + 85}]
    apply $rect li [expr {$col(10) - 200}] [expr {$y_pair + 1150}] [expr {$col(10) + 85}] [expr {$ntop + 85}]
    apply $rect li [expr {$ring_left - 85}] [expr {$ptop - 85}] [expr {$gate(0) - 1250}] [expr {$ptop + 85}]
    apply $rect li [expr {$gate(9) + 1250}] [expr {$ptop - 85}] [expr {$ring_right + 85}] [expr {$ptop + 85}]

    # DRAIN COLUMNS
    # nd (columns 2 and 8) and v1 (columns 4 and 6) run straight up from
    # the pair to the mirror on metal1, over the li of both rings.
    foreach k {2 4 6 8} {
        apply $rect m1 [expr {$col($k) - 115}] [expr {$y_pair + 1250}] [expr {$col($k) + 115}] [expr {$y_mirror - 3750}]
    }
    foreach k {2 8} {
        apply $mcon $col($k) $pbot
    }

    # TAIL NET
    set y_track $y_pair
    apply $rect m2 [expr {$col(0) - 200}] [expr {$y_track - 300}] [expr {$col(10) + 200}] [expr {$y_track + 300}]
    foreach k {0 1 3 5 7 9 10} {
        apply $via1 $col($k) $y_track
    }
    apply $rect m1 [expr {$col(5) - 115}] [expr {$y_tail + 500}] [expr {$col(5) + 115}] [expr {$y_pair - 1250}]

    # XM5 source to the ring
    set x_source [expr {$x_tail + 1145}]
    apply $rect m1 [expr {$x_source - 115}] [expr {$psub_bottom - 150}] [expr {$x_source + 115}] [expr {$y_tail - 500}]
    apply $mcon $x_source $psub_bottom

    # SUPPLY AND DRAIN TRACKS
    set y_vdd [expr {$y_mirror + 2000}]
    set y_nd $y_mirror
    set y_v1 8100                 ;# between the rings, clear of the mirror gates
    apply $rect m2 [expr {$ring_left - 200}] [expr {$y_vdd - 300}] [expr {$ring_right + 200}] [expr {$y_vdd + 300}]
    foreach k {0 1 3 5 7 9 10} {
        apply $via1 $col($k) $y_vdd
    }
    foreach x [list $ring_left $ring_right] {
        apply $mcon $x $y_vdd
        apply $via1 $x $y_vdd
    }
    apply $rect m2 [expr {$col(2) - 200}] [expr {$y_nd - 300}] [expr {$col(8) + 200}] [expr {$y_nd + 300}]
    foreach k {2 8} {
        apply $via1 $col($k) $y_nd
    }
    apply $rect m2 [expr {$col(4) - 200}] [expr {$y_v1 - 200}] [expr {$width - 400}] [expr {$y_v1 + 200}]
    foreach k {4 6} {
        apply $via1 $col($k) $y_v1
    }

    # INPUT EXITS
    apply $mcon $gate(1) $y_inp
    apply $via1 $gate(1) $y_inp
    apply $rect m2 400 [expr {$y_inp - 200}] [expr {$gate(1) + 200}] [expr {$y_inp + 200}]
    apply $mcon $gate(3) $y_inn
    apply $via1 $gate(3) $y_inn
    apply $rect m2 400 [expr {$y_inn - 200}] [expr {$gate(3) + 200}] [expr {$y_inn + 200}]

    # BIAS INPUT
    set y_gate5 [expr {$y_tail - 500 - 275}]
    apply $mcon $x_tail $y_gate5
    apply $via1 $x_tail $y_gate5
    apply $rect m2 [expr {$x_tail - 200}] 400 [expr {$x_tail + 200}] [expr {$y_gate5 + 200}]

    # SUPPLY STACKS
    set x_vss 3000
    apply $mcon $x_vss $psub_bottom
    apply $via1 $x_vss $psub_bottom
    set x_vdd $col(5)
    apply $mcon $x_vdd $nwell_top
    apply $via1 $x_vdd $nwell_top

    # PORT PADS
    # nd and tail stay unlabelled, so that a flattened parent cannot join
    # them by name to a net of another block.
    set pads [list \
        vdd [expr {$x_vdd - 600}] [expr {$height - 1200}] [expr {$x_vdd + 600}] $height \
        vss [expr {$x_vss - 600}] 0 [expr {$x_vss + 600}] 1200 \
        inp 0 [expr {$y_inp - 600}] 1200 [expr {$y_inp + 600}] \
        inn 0 [expr {$y_inn - 600}] 1200 [expr {$y_inn + 600}] \
        v1 [expr {$width - 1200}] [expr {$y_v1 - 600}] $width [expr {$y_v1 + 600}] \
        vbn [expr {$x_tail - 600}] 0 [expr {$x_tail + 600}] 1200]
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
