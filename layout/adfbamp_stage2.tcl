source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_stage2 {} {
    draw::cell adfbamp_stage2
    draw::frame

    # FLOORPLAN
    # The lvt row holds a dummy, XM20, the 16 fingers of XM6 and a dummy, with
    # the XM23/XM24 pair at its left end. Its gates are contacted on top, so the
    # v1 stub leaves to the left without crossing nc, which drops from the XM20
    # drain to XM21 and XM22 in the nfet ring below.
    # The left dummy has its own diffusion because the XM20 drain is the end
    # strip of the row, and a dummy sharing it would not be shorted.
    set ring_left 2.2
    set n_bottom 1.6
    set n_gate [expr {$n_bottom + 0.5}]
    set n_y0 [expr {$n_gate + 0.275}]
    set n_top [expr {$n_y0 + 2.0 + 0.4}]
    set p_bottom [expr {$n_top + 1.4}]
    set p_y0 [expr {$p_bottom + 0.4}]
    set p_gate [expr {$p_y0 + 5.0 + 0.32}]
    set p_top [expr {$p_gate + 1.0}]
    set p_mid [expr {$p_y0 + 2.5}]

    set row_x0 7.505
    set row_pitch 1.29
    set dummy_x0 [expr {$row_x0 - 0.145 - 0.28 - 0.145 - $row_pitch}]
    set pair_x0 [expr {$ring_left + 0.545}]
    set pair_pitch 0.79
    set pair_y0 [expr {$p_gate - 0.5}]
    set pair_gate [expr {$pair_y0 - 0.32}]
    set sink_x0 $row_x0
    set sink_pitch 2.29
    set xm22_x0 5.0
    set xm22_gate [expr {$xm22_x0 + 0.395}]

    set p_right [expr {$row_x0 + 18*$row_pitch + 0.545}]
    set n_right [expr {$sink_x0 + 4*$sink_pitch + 0.545}]
    set pad_right [expr {$p_right + 1.93}]

    # DEVICES
    draw::device_by_strip xm6_row sky130_fd_pr__pfet_01v8_lvt pdc $row_x0 $p_y0 \
        {w 5 l 1 nf 18 guard 0 topc 1 botc 0}
    draw::device_by_strip xm6_dummy sky130_fd_pr__pfet_01v8_lvt pdc $dummy_x0 $p_y0 \
        {w 5 l 1 nf 1 guard 0 topc 1 botc 0}
    draw::device_by_strip xm23_xm24 sky130_fd_pr__pfet_01v8 pdc $pair_x0 $pair_y0 \
        {w 1 l 0.5 nf 2 guard 0 topc 0 botc 1}
    draw::device_by_strip xm21_xm7 sky130_fd_pr__nfet_01v8 ndc $sink_x0 $n_y0 \
        {w 2 l 2 nf 4 guard 0 topc 0 botc 1}
    draw::device_by_strip xm22 sky130_fd_pr__nfet_01v8 ndc $xm22_x0 $n_y0 \
        {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}

    draw::ring ntap $ring_left $p_bottom $p_right $p_top
    draw::ring ptap $ring_left $n_bottom $n_right $n_top
    draw::rect nwell [expr {$ring_left - 0.385}] [expr {$p_bottom - 0.385}] \
        [expr {$p_right + 0.385}] [expr {$p_top + 0.385}]

    # LVT ROW
    # strip 0 is nc (XM20 drain), even strips 2 to 16 are v2, the rest vdd
    for {set s 1} {$s <= 18} {incr s} {
        set x [expr {$row_x0 + $s*$row_pitch}]
        if {$s <= 16 && $s % 2 == 0} {
            draw::kit via1_draw [expr {$x - 0.13}] [expr {$p_mid - 0.3}] \
                [expr {$x + 0.13}] [expr {$p_mid + 0.3}]
        } else {
            draw::rect m1 [expr {$x - 0.115}] $p_bottom [expr {$x + 0.115}] [expr {$p_y0 + 0.05}]
        }
    }
    foreach x [list $dummy_x0 [expr {$dummy_x0 + $row_pitch}]] {
        draw::rect m1 [expr {$x - 0.115}] $p_bottom [expr {$x + 0.115}] [expr {$p_y0 + 0.05}]
    }
    foreach x [list [expr {$dummy_x0 + 0.645}] [expr {$row_x0 + 17.5*$row_pitch}]] {
        draw::rect m1 [expr {$x - 0.25}] $p_gate [expr {$x + 0.25}] $p_top
    }

    # v1 gate bar of XM20 and XM6, with its stub to the pad over the XM24 drain
    set g0 [expr {$row_x0 + 0.5*$row_pitch}]
    set g1 [expr {$row_x0 + 16.5*$row_pitch}]
    draw::rect m1 [expr {$g0 - 0.48}] [expr {$p_gate - 0.115}] [expr {$g1 + 0.48}] [expr {$p_gate + 0.215}]
    draw::kit via1_draw [expr {$g0 - 0.3}] [expr {$p_gate - 0.08}] [expr {$g0 + 0.3}] [expr {$p_gate + 0.18}]
    draw::rect m2 0.1 [expr {$p_gate - 0.13}] [expr {$g0 + 0.3}] [expr {$p_gate + 0.23}]
    set x [expr {$pair_x0 + 2*$pair_pitch}]
    draw::kit via1_draw [expr {$x - 0.13}] [expr {$p_gate - 0.08}] [expr {$x + 0.13}] [expr {$p_gate + 0.18}]

    # v2 drain bar out to the right edge
    draw::rect m2 [expr {$row_x0 + 2*$row_pitch - 0.2}] [expr {$p_mid - 0.4}] \
        [expr {$pad_right - 0.1}] [expr {$p_mid + 0.4}]

    # XM23 AND XM24
    # strip 0 is gi (diode), strip 1 vdd, strip 2 v1
    set pg0 [expr {$pair_x0 + 0.5*$pair_pitch}]
    set pg1 [expr {$pair_x0 + 1.5*$pair_pitch}]
    draw::rect m1 [expr {$pg0 - 0.23}] [expr {$pair_gate - 0.215}] [expr {$pg1 + 0.23}] [expr {$pair_gate + 0.115}]
    draw::rect m1 [expr {$pair_x0 - 0.115}] [expr {$pair_gate - 0.215}] [expr {$pg0}] [expr {$pair_y0 + 0.05}]
    set x [expr {$pair_x0 + $pair_pitch}]
    draw::rect m1 [expr {$x - 0.115}] [expr {$pair_y0 + 0.95}] [expr {$x + 0.115}] $p_top

    # gi from the pair gates down to the XM22 drain
    set gi_x $xm22_x0
    draw::kit via1_draw [expr {$pg1 - 0.26}] [expr {$pair_gate - 0.18}] [expr {$pg1}] [expr {$pair_gate + 0.08}]
    draw::rect m2 [expr {$pg1 - 0.26}] [expr {$pair_gate - 0.23}] [expr {$gi_x + 0.2}] [expr {$pair_gate + 0.13}]
    draw::rect m2 [expr {$gi_x - 0.2}] [expr {$n_y0 + 0.2}] [expr {$gi_x + 0.2}] [expr {$pair_gate + 0.13}]
    draw::kit via1_draw [expr {$gi_x - 0.13}] [expr {$n_y0 + 0.25}] [expr {$gi_x + 0.13}] [expr {$n_y0 + 0.75}]

    # SINKS
    # strip 0 is nc (XM21 drain), strips 2 and 4 are v2 (XM7), 1 and 3 vss
    foreach s {1 3} {
        set x [expr {$sink_x0 + $s*$sink_pitch}]
        draw::rect m1 [expr {$x - 0.115}] [expr {$n_y0 + 1.95}] [expr {$x + 0.115}] $n_top
    }
    set x [expr {$xm22_x0 + $pair_pitch}]
    draw::rect m1 [expr {$x - 0.115}] [expr {$n_y0 + 0.95}] [expr {$x + 0.115}] $n_top
    set n_mid [expr {$n_y0 + 1.0}]
    foreach s {2 4} {
        set x [expr {$sink_x0 + $s*$sink_pitch}]
        draw::kit via1_draw [expr {$x - 0.13}] [expr {$n_mid - 0.3}] [expr {$x + 0.13}] [expr {$n_mid + 0.3}]
    }
    draw::rect m2 [expr {$sink_x0 + 2*$sink_pitch - 0.2}] [expr {$n_mid - 0.35}] \
        [expr {$sink_x0 + 4*$sink_pitch + 0.2}] [expr {$n_mid + 0.35}]

    # v2 up from the sink into the drain bar of the lvt row
    set x [expr {$row_x0 + 4*$row_pitch}]
    draw::rect m2 [expr {$x - 0.2}] [expr {$n_mid - 0.35}] [expr {$x + 0.2}] [expr {$p_mid + 0.4}]

    # nc straight down from the XM20 drain to the XM21 drain, then to the XM22 gate in metal1
    draw::kit via1_draw [expr {$row_x0 - 0.13}] [expr {$p_y0 + 0.3}] [expr {$row_x0 + 0.13}] [expr {$p_y0 + 0.9}]
    draw::kit via1_draw [expr {$sink_x0 - 0.13}] [expr {$n_mid - 0.3}] [expr {$sink_x0 + 0.13}] [expr {$n_mid + 0.3}]
    draw::rect m2 [expr {$row_x0 - 0.2}] [expr {$n_mid - 0.35}] [expr {$row_x0 + 0.2}] [expr {$p_y0 + 0.95}]
    draw::rect m1 [expr {$sink_x0 - 0.6}] $n_y0 [expr {$sink_x0 + 0.115}] [expr {$n_y0 + 0.4}]
    draw::rect m1 [expr {$sink_x0 - 0.6}] [expr {$n_gate - 0.115}] [expr {$sink_x0 - 0.3}] [expr {$n_y0 + 0.4}]
    draw::rect m1 [expr {$xm22_gate - 0.23}] [expr {$n_gate - 0.115}] [expr {$sink_x0 - 0.3}] [expr {$n_gate + 0.115}]

    # vbn gate bar of XM21 and XM7, dropped to the bottom pad
    set g0 [expr {$sink_x0 + 0.5*$sink_pitch}]
    set g1 [expr {$sink_x0 + 3.5*$sink_pitch}]
    draw::rect m1 [expr {$g0 - 0.98}] [expr {$n_gate - 0.215}] [expr {$g1 + 0.98}] [expr {$n_gate + 0.115}]
    set vbn_x [expr {$sink_x0 + 2.5*$sink_pitch}]
    draw::kit via1_draw [expr {$vbn_x - 0.3}] [expr {$n_gate - 0.18}] [expr {$vbn_x + 0.3}] [expr {$n_gate + 0.08}]
    draw::rect m2 [expr {$vbn_x - 0.5}] 0.1 [expr {$vbn_x + 0.5}] [expr {$n_gate + 0.13}]

    # PADS
    set pads {}

    set xc [expr {($row_x0 + $p_right)/2 + 2}]
    # two rows of cuts, the second above the ring
    draw::kit via1_draw [expr {$xc - 3}] [expr {$p_top - 0.13}] [expr {$xc + 3}] [expr {$p_top + 0.45}]
    draw::rect m2 [expr {$xc - 3.2}] [expr {$p_top - 0.18}] [expr {$xc + 3.2}] [expr {$p_top + 1.55}]
    lappend pads vdd [list [expr {$xc - 3}] [expr {$p_top + 0.4}] [expr {$xc + 3}] [expr {$p_top + 1.6}]]

    set xc 5.0
    draw::kit via1_draw [expr {$xc - 2}] [expr {$n_bottom - 0.13}] [expr {$xc + 2}] [expr {$n_bottom + 0.13}]
    draw::rect m2 [expr {$xc - 2.2}] 0.1 [expr {$xc + 2.2}] [expr {$n_bottom + 0.18}]
    lappend pads vss [list [expr {$xc - 2}] 0 [expr {$xc + 2}] 1.2]

    set y [expr {$p_gate + 0.05}]
    lappend pads v1 [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]]
    lappend pads v2 [list [expr {$pad_right - 1.4}] [expr {$p_mid - 0.6}] $pad_right [expr {$p_mid + 0.6}]]
    lappend pads vbn [list [expr {$vbn_x - 0.6}] 0 [expr {$vbn_x + 0.6}] 1.2]

    foreach {name pad} $pads {
        lassign $pad x1 y1 x2 y2
        draw::rect m2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        draw::rect m3 $x1 $y1 $x2 $y2
        draw::rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        draw::area $x1 $y1 $x2 $y2
        label $name c m3
        port make
    }

    select clear
    box values 0 0 0 0
}
