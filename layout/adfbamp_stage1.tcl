source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_stage1 {} {
    set cell adfbamp_stage1

    # Coordinates are in nm and every value is a multiple of 5 nm.
    draw::cell $cell
    draw::frame 0.001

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
    set height 23450
    set ring_left [expr {$col(0) - 570}]
    set ring_right [expr {$col(10) + 570}]
    set psub_bottom 600
    set psub_top 12600
    set nwell_bottom 13565
    set nwell_top 22850
    set y_tail 1885               ;# XM5 centre
    set y_bypass 2750             ;# XM26 centre, same gate contact row as XM5
    set y_release 6550            ;# XM25 centre
    set y_pair 10200              ;# input pair centre
    set y_mirror 18200            ;# mirror centre

    # INPUT PAIR
    # Columns 1 to 9 alternate tail and drain, so the pairs of fingers
    # read D1 XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1 D2 around one centroid.
    set nparams {w 2.5 l 2.5 guard 0 topc 1 botc 1 viagate 0}
    draw::device_by_gate DN1 sky130_fd_pr__nfet_01v8 [list nf 1 {*}$nparams] $gate(0) $y_pair 1
    draw::device_by_gate XM1A sky130_fd_pr__nfet_01v8 [list nf 2 {*}$nparams] $col(2) $y_pair 1
    draw::device_by_gate XM2 sky130_fd_pr__nfet_01v8 [list nf 4 {*}$nparams] $col(5) $y_pair 1
    draw::device_by_gate XM1B sky130_fd_pr__nfet_01v8 [list nf 2 {*}$nparams] $col(8) $y_pair 1
    draw::device_by_gate DN2 sky130_fd_pr__nfet_01v8 [list nf 1 {*}$nparams] $gate(9) $y_pair 1

    # TAIL
    # XM5, then the switched segment XM31 and its switch XM32, all with their
    # gate contacts on the row shared with XM26
    set x_tail [expr {$col(5) + 2145}]
    set x_seg [expr {$x_tail + 4290 + 590}]
    set x_switch [expr {$x_seg + 2145 + 590 + 395}]
    set y_seg 1965
    set y_switch 2000
    draw::device_by_gate XM5 sky130_fd_pr__nfet_01v8 {w 0.77 l 4 nf 1 guard 0 topc 1 botc 1 viagate 0} $x_tail $y_tail 1
    draw::device_by_gate XM31 sky130_fd_pr__nfet_01v8 {w 0.93 l 4 nf 1 guard 0 topc 1 botc 1 viagate 0} $x_seg $y_seg 1
    draw::device_by_gate XM32 sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 1 botc 1 viagate 0} $x_switch $y_switch 1

    # LOW-INPUT RELEASE
    # XM25 sits under XM2 on the pair's columns, and its drains rise straight
    # into the v1 strips. Its drain strips get no metal1 beside the gates,
    # which keeps v1 light. XM26 shares the bottom row with XM5.
    draw::device_by_gate XM25 sky130_fd_pr__nfet_01v8 \
        {w 2.5 l 2.5 nf 4 guard 0 topc 0 botc 1 viagate 0 viasrc 0} $col(5) $y_release 1
    set bypass_pitch 1540          ;# l plus 0.29 um
    for {set k 0} {$k <= 8} {incr k} {
        set strip($k) [expr {$col(0) + $k * $bypass_pitch}]
    }
    draw::device_by_gate XM26 sky130_fd_pr__nfet_01v8 \
        {w 2.5 l 1.25 nf 8 guard 0 topc 0 botc 1 viagate 0} [expr {($strip(0) + $strip(8)) / 2}] $y_bypass 1

    # MIRROR
    # Same columns as the pair, XM3 (diode) on the outer pairs of fingers.
    set pparams {w 5 l 2.5 guard 0 topc 1 botc 1 viagate 0}
    draw::device_by_gate DP1 sky130_fd_pr__pfet_01v8_lvt [list nf 1 {*}$pparams] $gate(0) $y_mirror 1
    draw::device_by_gate XM3A sky130_fd_pr__pfet_01v8_lvt [list nf 2 {*}$pparams] $col(2) $y_mirror 1
    draw::device_by_gate XM4 sky130_fd_pr__pfet_01v8_lvt [list nf 4 {*}$pparams] $col(5) $y_mirror 1
    draw::device_by_gate XM3B sky130_fd_pr__pfet_01v8_lvt [list nf 2 {*}$pparams] $col(8) $y_mirror 1
    draw::device_by_gate DP2 sky130_fd_pr__pfet_01v8_lvt [list nf 1 {*}$pparams] $gate(9) $y_mirror 1

    # GUARD RINGS
    draw::kit subconn_guard_draw $ring_left $psub_bottom $ring_right $psub_top
    draw::kit nwell_draw $ring_left $nwell_bottom $ring_right $nwell_top

    # both strapped on metal1, open where the drain columns cross
    set columns {}
    foreach k {2 4 6 8} {
        lappend columns [list [expr {$col($k) - 115}] [expr {$col($k) + 115}]]
    }
    draw::strap_ring $ring_left $psub_bottom $ring_right $psub_top [dict create top $columns]
    draw::strap_ring $ring_left $nwell_bottom $ring_right $nwell_top [dict create bottom $columns]

    # GATE STRAPS
    # Pair gate contacts sit 0.275 um off the diffusion, mirror ones 0.32 um.
    # The inp and inn straps run 0.2 um outside the contact rows and pick up
    # their own fingers through short stubs.
    set nbot [expr {$y_pair - 1250 - 275}]
    set ntop [expr {$y_pair + 1250 + 275}]
    set y_inp [expr {$nbot - 85 - 200 - 115}]
    set y_inn [expr {$ntop + 85 + 200 + 115}]
    draw::rect li [expr {$gate(1) - 300}] [expr {$y_inp - 115}] [expr {$gate(8) + 300}] [expr {$y_inp + 115}]
    foreach j {1 2 7 8} {
        draw::rect li [expr {$gate($j) - 300}] $y_inp [expr {$gate($j) + 300}] $nbot
    }
    draw::rect li [expr {$gate(3) - 300}] [expr {$y_inn - 115}] [expr {$gate(6) + 300}] [expr {$y_inn + 115}]
    foreach j {3 4 5 6} {
        draw::rect li [expr {$gate($j) - 300}] $ntop [expr {$gate($j) + 300}] $y_inn
    }

    set pbot [expr {$y_mirror - 2500 - 320}]
    set ptop [expr {$y_mirror + 2500 + 320}]
    draw::rect li [expr {$gate(1) - 1250}] [expr {$pbot - 85}] [expr {$gate(8) + 1250}] [expr {$pbot + 85}]

    # DUMMY GATES
    # The pair dummies have gate, source and drain on tail, so the diffusion
    # stays continuous to the row ends and LVS drops them as shorted.
    draw::rect li [expr {$col(0) - 85}] [expr {$y_pair + 1150}] [expr {$col(0) + 200}] [expr {$ntop + 85}]
    draw::rect li [expr {$col(10) - 200}] [expr {$y_pair + 1150}] [expr {$col(10) + 85}] [expr {$ntop + 85}]
    draw::rect li [expr {$ring_left - 85}] [expr {$ptop - 85}] [expr {$gate(0) - 1250}] [expr {$ptop + 85}]
    draw::rect li [expr {$gate(9) + 1250}] [expr {$ptop - 85}] [expr {$ring_right + 85}] [expr {$ptop + 85}]

    # DRAIN COLUMNS
    # nd (columns 2 and 8) and v1 (columns 4 and 6) run straight up from
    # the pair to the mirror on metal1, over the li of both rings.
    foreach k {2 4 6 8} {
        draw::rect m1 [expr {$col($k) - 115}] [expr {$y_pair + 1250}] [expr {$col($k) + 115}] [expr {$y_mirror - 2500}]
    }
    foreach k {2 8} {
        draw::mcon $col($k) $pbot
    }

    # TAIL NET
    # Column 5 runs from the drain of XM5 through the middle source of XM25
    # to the pair. A bar between the bottom rows takes the other sources.
    set y_track $y_pair
    draw::rect m2 [expr {$col(0) - 200}] [expr {$y_track - 300}] [expr {$col(10) + 200}] [expr {$y_track + 300}]
    foreach k {0 1 3 5 7 9 10} {
        draw::via1 $col($k) $y_track
    }
    set release_bottom [expr {$y_release - 1250}]
    set release_top [expr {$y_release + 1250}]
    draw::rect m1 [expr {$col(5) - 115}] [expr {$y_tail + 385}] [expr {$col(5) + 115}] $release_bottom
    draw::rect m1 [expr {$col(5) - 115}] $release_top [expr {$col(5) + 115}] [expr {$y_pair - 1250}]
    set y_bar 4250                ;# between the bottom rows, under the tap strip
    set x_switch_drain [expr {$x_switch + 395}]
    draw::rect m1 [expr {$strip(0) - 160}] [expr {$y_bar - 110}] [expr {$x_switch_drain + 115}] [expr {$y_bar + 110}]
    draw::rect m1 [expr {$x_switch_drain - 115}] [expr {$y_switch + 400}] [expr {$x_switch_drain + 115}] $y_bar
    foreach k {3 7} {
        draw::rect m1 [expr {$col($k) - 115}] [expr {$y_bar - 150}] [expr {$col($k) + 115}] $release_bottom
    }
    foreach k {0 2 4 6 8} {
        draw::rect m1 [expr {$strip($k) - 160}] [expr {$y_bypass + 1250}] [expr {$strip($k) + 160}] $y_bar
    }

    # RELEASE DRAINS
    # XM25 drains to the v1 strips of XM2 across the inp strap
    foreach k {4 6} {
        draw::mcon $col($k) [expr {$release_top - 200}]
        draw::rect m1 [expr {$col($k) - 115}] [expr {$release_top - 345}] [expr {$col($k) + 115}] [expr {$y_pair - 1250}]
    }

    # BYPASS DRAINS
    # XM26 drains to nl on a metal2 bar, which the XM27 drain and the nl pad
    # reach from above and below
    set y_bypass_nl [expr {$y_bypass + 950}]
    draw::rect m2 [expr {$strip(1) - 200}] [expr {$y_bypass_nl - 250}] [expr {$strip(7) + 200}] [expr {$y_bypass_nl + 250}]
    foreach k {1 3 5 7} {
        draw::via1 $strip($k) $y_bypass_nl
    }

    # RELEASE DIODE
    # XM27 has its own n-well and n-tap ring in the free corner left of XM25,
    # between the tap strip and the pair.
    set diode_left 2000
    set diode_bottom 5500
    set x_diode [expr {$diode_left + 300}]
    set y_diode [expr {$diode_bottom + 400}]
    set diode_right [expr {$x_diode + 1940 + 300}]
    set diode_top [expr {$y_diode + 2200}]
    draw::device_at XM27 sky130_fd_pr__pfet_01v8 $x_diode $y_diode \
        {w 1 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0}
    draw::ring ntap $diode_left $diode_bottom $diode_right $diode_top
    draw::rect nwell [expr {$diode_left - 385}] [expr {$diode_bottom - 385}] \
        [expr {$diode_right + 385}] [expr {$diode_top + 385}]
    set diode_source [expr {$x_diode + 325}]
    set diode_drain [expr {$x_diode + 1615}]
    set diode_gate [expr {$x_diode + 970}]
    set y_diode_gate [expr {$y_diode + 1630}]
    draw::rect m1 [expr {$diode_source - 115}] $diode_bottom [expr {$diode_source + 115}] [expr {$y_diode + 500}]
    draw::mcon $diode_gate $y_diode_gate
    draw::rect m1 [expr {$diode_gate - 115}] [expr {$y_diode_gate - 145}] [expr {$diode_drain + 115}] [expr {$y_diode_gate + 145}]
    draw::rect m1 [expr {$diode_drain - 115}] [expr {$y_diode + 1000}] [expr {$diode_drain + 115}] [expr {$y_diode_gate + 145}]
    set y_diode_nl [expr {$y_diode + 600}]
    draw::via1 $diode_drain $y_diode_nl
    draw::rect m2 [expr {$diode_drain - 200}] [expr {$y_bypass_nl - 250}] [expr {$diode_drain + 200}] [expr {$y_diode_nl + 200}]

    # nl down to its pad
    set x_nl 8000
    draw::rect m2 [expr {$x_nl - 200}] 600 [expr {$x_nl + 200}] $y_bypass_nl

    # XM5 and XM31 sources to the ring
    foreach x [list [expr {$x_tail + 2145}] [expr {$x_seg - 2145}]] {
        draw::rect m1 [expr {$x - 115}] [expr {$psub_bottom - 150}] [expr {$x + 115}] [expr {$y_tail - 300}]
        draw::mcon $x $psub_bottom
    }

    # seg across the diffusion break
    draw::rect m1 [expr {$x_seg + 2145 - 115}] [expr {$y_seg - 150}] [expr {$x_switch - 395 + 115}] [expr {$y_seg + 150}]

    # SUPPLY AND DRAIN TRACKS
    set y_vdd [expr {$y_mirror + 2000}]
    set y_nd $y_mirror
    set y_v1 13100                ;# between the rings, clear of the mirror gates
    draw::rect m2 [expr {$ring_left - 200}] [expr {$y_vdd - 300}] [expr {$ring_right + 200}] [expr {$y_vdd + 300}]
    foreach k {0 1 3 5 7 9 10} {
        draw::via1 $col($k) $y_vdd
    }
    foreach x [list $ring_left $ring_right] {
        draw::mcon $x $y_vdd
        draw::via1 $x $y_vdd
    }

    # left edge column down to the XM27 ring
    set y_diode_vdd [expr {$diode_bottom + 1300}]
    draw::rect m2 190 [expr {$y_vdd - 300}] $ring_left [expr {$y_vdd + 300}]
    draw::rect m1 190 $y_diode_vdd 510 $y_vdd
    draw::via1 350 $y_vdd
    draw::via1 350 $y_diode_vdd
    draw::via1 $diode_left $y_diode_vdd
    draw::rect m2 150 [expr {$y_diode_vdd - 200}] [expr {$diode_left + 200}] [expr {$y_diode_vdd + 200}]
    draw::rect m2 [expr {$col(2) - 200}] [expr {$y_nd - 300}] [expr {$col(8) + 200}] [expr {$y_nd + 300}]
    foreach k {2 8} {
        draw::via1 $col($k) $y_nd
    }
    draw::rect m2 [expr {$col(4) - 200}] [expr {$y_v1 - 200}] [expr {$width - 400}] [expr {$y_v1 + 200}]
    foreach k {4 6} {
        draw::via1 $col($k) $y_v1
    }

    # INPUT EXITS
    draw::mcon $gate(1) $y_inp
    draw::via1 $gate(1) $y_inp
    draw::rect m2 400 [expr {$y_inp - 200}] [expr {$gate(1) + 200}] [expr {$y_inp + 200}]
    draw::mcon $gate(3) $y_inn
    draw::via1 $gate(3) $y_inn
    draw::rect m2 400 [expr {$y_inn - 200}] [expr {$gate(3) + 200}] [expr {$y_inn + 200}]

    # BIAS INPUT
    # XM26 and XM5 share one gate strap, and a riser between them reaches
    # the strap under XM25.
    set y_gate5 [expr {$y_tail - 385 - 275}]
    set x_vbn [expr {$col(5) + 1145}]
    draw::mcon $x_vbn $y_gate5
    draw::via1 $x_vbn $y_gate5
    draw::rect m2 [expr {$x_vbn - 200}] 400 [expr {$x_vbn + 200}] [expr {$y_gate5 + 200}]
    draw::rect li [expr {$strip(0) + 145}] [expr {$y_gate5 - 85}] [expr {$x_tail - 1000}] [expr {$y_gate5 + 85}]
    draw::rect li $x_tail [expr {$y_gate5 - 85}] $x_seg [expr {$y_gate5 + 85}]

    # HEAVY-RANGE SWITCH
    # picked up clear of the switch's strips
    set x_hb [expr {$x_switch + 1400}]
    set x_pick [expr {$x_switch + 1000}]
    draw::rect li $x_switch [expr {$y_gate5 - 85}] $x_pick [expr {$y_gate5 + 85}]
    draw::mcon $x_pick $y_gate5
    draw::via1 $x_pick $y_gate5
    draw::rect m2 [expr {$x_pick - 200}] [expr {$y_gate5 - 200}] [expr {$x_hb + 200}] [expr {$y_gate5 + 200}]
    draw::rect m2 [expr {$x_hb - 200}] 400 [expr {$x_hb + 200}] [expr {$y_gate5 + 200}]
    set y_gate25 [expr {$release_bottom - 275}]
    draw::rect li [expr {$gate(3) - 1250}] [expr {$y_gate25 - 85}] [expr {$gate(6) + 1250}] [expr {$y_gate25 + 85}]
    set x_riser [expr {($strip(8) + $col(5)) / 2}]
    draw::rect li [expr {$x_riser - 85}] [expr {$y_gate5 - 85}] [expr {$x_riser + 85}] [expr {$y_gate25 + 85}]

    # TAP STRIP
    # A p-tap strip from side to side of the ring between the bottom row and
    # XM25 brings XM25 within 5 um of a tap. It breaks where the li riser to
    # the gate of XM25 passes, and its strap opens at the tail columns.
    set y_strip 4620
    set crossings {}
    foreach k {3 5 7} {
        lappend crossings [list [expr {$col($k) - 160}] [expr {$col($k) + 160}]]
    }
    set break [expr {85 + 170 + 80}]
    draw::tap_strip ptap x $y_strip $ring_left [expr {$x_riser - $break}] $crossings a
    draw::tap_strip ptap x $y_strip [expr {$x_riser + $break}] $ring_right $crossings b

    # SUPPLY STACKS
    set x_vss 3000
    draw::via1 $x_vss $psub_bottom 2
    set x_vdd $col(5)
    draw::via1 $x_vdd $nwell_top 2

    # PORT PADS
    # nd and tail stay unlabelled, so that a flattened parent cannot join
    # them by name to a net of another block.
    set pads [list \
        vdd [expr {$x_vdd - 600}] [expr {$height - 1200}] [expr {$x_vdd + 600}] $height \
        vss [expr {$x_vss - 600}] 0 [expr {$x_vss + 600}] 1200 \
        inp 0 [expr {$y_inp - 600}] 1200 [expr {$y_inp + 600}] \
        inn 0 [expr {$y_inn - 600}] 1200 [expr {$y_inn + 600}] \
        v1 [expr {$width - 1200}] [expr {$y_v1 - 600}] $width [expr {$y_v1 + 600}] \
        vbn [expr {$x_vbn - 600}] 0 [expr {$x_vbn + 600}] 1200 \
        hb [expr {$x_hb - 600}] 0 [expr {$x_hb + 600}] 1200 \
        nl [expr {$x_nl - 600}] 0 [expr {$x_nl + 600}] 1200]
    foreach {name px0 py0 px1 py1} $pads {
        draw::port_pad $name $px0 $py0 $px1 $py1 [expr {$name in {vdd vss} ? {2 2} : {2 1}}]
    }

    select clear
    box values 0 0 0 0
}
