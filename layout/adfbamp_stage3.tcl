source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_stage3 {} {
    draw::cell adfbamp_stage3
    draw::frame

    # FLOORPLAN
    set ring_left 2.2
    set ring_right 39.93
    set ring_x0 [expr {$ring_left + 0.545}]
    set trunk_left {0.1 1.1}
    set out_trunk {40.5 42.0}
    set n_pitch 3.175
    set p_pitch 3.22
    set n_base 1.6
    set p_base [expr {$n_base + 5*$n_pitch + 1.4}]

    # Rows from the bottom (name, type, dummies per end, active fingers, ring).
    # XM8 is split into rows of 24 and 26 fingers, because an even count puts
    # sources at both row ends. The shorter row takes two dummies per end, so
    # both rows have the same length. XM9 is five rows of 12 fingers, and two
    # dummies per end bring them to the length of the XM8 rows.
    set rows {}
    for {set k 0} {$k < 5} {incr k} {
        lappend rows [list xm9_$k n 2 12 [expr {$n_base + $k*$n_pitch}]]
    }
    lappend rows [list xm8_0 p 2 24 $p_base]
    lappend rows [list xm8_1 p 1 26 [expr {$p_base + $p_pitch}]]

    # DEVICES AND ROW WIRING
    set v2_stubs {}
    set vbn_stubs {}
    set out_bars {}
    foreach row $rows {
        lassign $row inst type dummies active ring_bottom
        if {$type eq "p"} {
            set device sky130_fd_pr__pfet_01v8
            set tap ntap
            set contact pdc
            set w 2.0
            set l 1.0
            set gpc 0.32
            set row_pitch $p_pitch
        } else {
            set device sky130_fd_pr__nfet_01v8
            set tap ptap
            set contact ndc
            set w 2.0
            set l 2.0
            set gpc 0.275
            set row_pitch $n_pitch
        }
        set nf [expr {$active + 2*$dummies}]
        set pitch [expr {$l + 0.29}]
        set gate_y [expr {$ring_bottom + 0.5}]
        set y0 [expr {$gate_y + $gpc}]
        set ring_top [expr {$ring_bottom + $row_pitch}]
        set mid_y [expr {$y0 + $w/2}]
        set pad_half [expr {$l/2 - 0.02}]

        draw::device_by_strip $inst $device $contact $ring_x0 $y0 \
            [list w $w l $l nf $nf guard 0 topc 0 botc 1]
        draw::ring $tap $ring_left $ring_bottom $ring_right $ring_top

        # sources up to the ring above, drains onto the out bar
        set first_drain ""
        for {set s 0} {$s <= $nf} {incr s} {
            set x [expr {$ring_x0 + $s*$pitch}]
            set drain [expr {$s > $dummies && $s < $nf - $dummies && ($s - $dummies) % 2 == 1}]
            if {$drain} {
                if {$first_drain eq ""} {set first_drain $x}
                draw::kit via1_draw [expr {$x - 0.13}] [expr {$mid_y - 0.3}] \
                    [expr {$x + 0.13}] [expr {$mid_y + 0.3}]
            } else {
                draw::rect m1 [expr {$x - 0.115}] [expr {$y0 + $w - 0.05}] \
                    [expr {$x + 0.115}] $ring_top
            }
        }
        draw::rect m2 [expr {$first_drain - 0.2}] [expr {$mid_y - 0.4}] \
            [expr {[lindex $out_trunk 0] + 0.1}] [expr {$mid_y + 0.4}]
        lappend out_bars $mid_y

        # dummy gates down to the ring below
        for {set f 0} {$f < $nf} {incr f} {
            if {$f >= $dummies && $f < $nf - $dummies} continue
            set x [expr {$ring_x0 + ($f + 0.5)*$pitch}]
            draw::rect m1 [expr {$x - 0.25}] $ring_bottom [expr {$x + 0.25}] $gate_y
        }
        foreach {f0 f1} [list 0 [expr {$dummies - 1}] [expr {$nf - $dummies}] [expr {$nf - 1}]] {
            draw::rect m1 [expr {$ring_x0 + ($f0 + 0.5)*$pitch}] [expr {$gate_y - 0.115}] \
                [expr {$ring_x0 + ($f1 + 0.5)*$pitch}] [expr {$gate_y + 0.115}]
        }

        # gate bar of the active fingers, picked up at its left end
        set g0 [expr {$ring_x0 + ($dummies + 0.5)*$pitch}]
        set g1 [expr {$ring_x0 + ($nf - $dummies - 0.5)*$pitch}]
        draw::rect m1 [expr {$g0 - $pad_half}] [expr {$gate_y - 0.215}] \
            [expr {$g1 + $pad_half}] [expr {$gate_y + 0.115}]
        draw::kit via1_draw [expr {$g0 - 0.3}] [expr {$gate_y - 0.18}] \
            [expr {$g0 + 0.3}] [expr {$gate_y + 0.08}]
        draw::rect m2 [lindex $trunk_left 0] [expr {$gate_y - 0.23}] \
            [expr {$g0 + 0.3}] [expr {$gate_y + 0.13}]
        if {$type eq "p"} {lappend v2_stubs $gate_y} else {lappend vbn_stubs $gate_y}
    }
    set p_top [expr {$p_base + 2*$p_pitch}]
    set n_top [expr {$n_base + 5*$n_pitch}]

    # One well over the whole pfet region
    draw::rect nwell [expr {$ring_left - 0.385}] [expr {$p_base - 0.385}] \
        [expr {$ring_right + 0.385}] [expr {$p_top + 0.385}]

    # TRUNKS
    lassign $trunk_left tx0 tx1
    set v2_lo [expr {[lindex $v2_stubs 0] - 0.23}]
    set v2_hi [expr {[lindex $v2_stubs end] + 0.13}]
    draw::rect m2 $tx0 $v2_lo $tx1 $v2_hi
    set vbn_lo [expr {[lindex $vbn_stubs 0] - 0.23}]
    set vbn_hi [expr {[lindex $vbn_stubs end] + 0.13}]
    draw::rect m2 $tx0 $vbn_lo $tx1 $vbn_hi
    lassign $out_trunk ox0 ox1
    set out_lo [expr {[lindex $out_bars 0] - 0.4}]
    set out_hi [expr {[lindex $out_bars end] + 0.4}]
    draw::rect m2 $ox0 $out_lo $ox1 $out_hi

    # PADS
    set xc [expr {($ring_left + $ring_right)/2}]
    set pads {}

    # vdd over the top ring
    # two rows of cuts, the second above the ring
    draw::kit via1_draw [expr {$xc - 3}] [expr {$p_top - 0.13}] [expr {$xc + 3}] [expr {$p_top + 0.45}]
    draw::rect m2 [expr {$xc - 3.2}] [expr {$p_top - 0.18}] [expr {$xc + 3.2}] [expr {$p_top + 1.55}]
    lappend pads vdd [list [expr {$xc - 3}] [expr {$p_top + 0.4}] [expr {$xc + 3}] [expr {$p_top + 1.6}]]

    # vss under the bottom ring
    draw::kit via1_draw [expr {$xc - 3}] [expr {$n_base - 0.13}] [expr {$xc + 3}] [expr {$n_base + 0.13}]
    draw::rect m2 [expr {$xc - 3.2}] 0.1 [expr {$xc + 3.2}] [expr {$n_base + 0.18}]
    lappend pads vss [list [expr {$xc - 3}] 0 [expr {$xc + 3}] 1.2]

    set y [expr {($v2_lo + $v2_hi)/2}]
    lappend pads v2 [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]]
    set y [expr {($out_lo + $out_hi)/2}]
    lappend pads out [list [expr {$ox0 - 0.1}] [expr {$y - 1.5}] [expr {$ox1 + 0.1}] [expr {$y + 1.5}]]
    set y [expr {($vbn_lo + $vbn_hi)/2}]
    lappend pads vbn [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]]

    foreach {name pad} $pads {
        lassign $pad x1 y1 x2 y2
        draw::rect m3 $x1 $y1 $x2 $y2
        draw::rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        draw::rect m2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        draw::rect m3 $x1 $y1 $x2 $y2
        label $name c m3
        port make
    }

    select clear
    box values 0 0 0 0
}
