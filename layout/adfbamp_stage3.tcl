source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_stage3 {} {
    draw::cell adfbamp_stage3
    draw::frame

    # FLOORPLAN
    set ring_left 2.2
    set ring_right 39.93
    set ring_x0 [expr {$ring_left + 0.545}]
    set trunk_left {0.1 1.1}
    set ng_trunk 1.8
    set out_trunk {41.7 43.2}
    set n_pitch 3.775
    set p_pitch 2.22
    set c_pitch 5.235
    set n_base 1.6
    set n_rows 4
    set p_rows 4
    set n_top [expr {$n_base + $n_rows*$n_pitch}]
    set c_base [expr {$n_top + 1.4}]
    set c_top [expr {$c_base + $c_pitch}]
    set p_base [expr {$c_top + 1.4}]
    set p_top [expr {$p_base + $p_rows*$p_pitch}]

    # Rows from the bottom (name, type, dummies per end, fingers, ring bottom).
    # The sink rows hold twelve 2/2 fingers each, in pairs that share a drain:
    # B A B B A B, with A a pair of the floor XM9 and B a pair of XM36. The
    # diode XM35 takes the third pair of the third row, so it is a unit of
    # the sink row itself. XM8 is four rows of 1/1 fingers with even counts,
    # which puts sources at both active ends. The two replica fingers XM30 and
    # XM31 share the na drain at the left end of the lowest row, next to its
    # dummy. The top row holds 24 fingers and takes two dummies per end, so that
    # every XM8 row is 28 fingers long.
    set rows {}
    for {set k 0} {$k < $n_rows} {incr k} {
        set pairs {ng vbn ng ng vbn ng}
        if {$k == 2} {set pairs {ng vbn diode ng vbn ng}}
        lappend rows [list xm9_$k n 2 $pairs [expr {$n_base + $k*$n_pitch}]]
    }
    lappend rows [list xm8_0 p 1 [concat replica [lrepeat 12 out]] $p_base]
    lappend rows [list xm8_1 p 1 [lrepeat 13 out] [expr {$p_base + $p_pitch}]]
    lappend rows [list xm8_2 p 1 [lrepeat 13 out] [expr {$p_base + 2*$p_pitch}]]
    lappend rows [list xm8_3 p 2 [lrepeat 12 out] [expr {$p_base + 3*$p_pitch}]]

    # DEVICES AND ROW WIRING
    set v2_stubs {}
    set vbn_stubs {}
    set ng_stubs {}
    set out_bars {}
    foreach row $rows {
        lassign $row inst type dummies pairs ring_bottom
        set active [expr {2 * [llength $pairs]}]
        if {$type eq "p"} {
            set device sky130_fd_pr__pfet_01v8
            set tap ntap
            set contact pdc
            set w 1.0
            set l 1.0
            set gpc 0.32
            set row_pitch $p_pitch
            set gate_y [expr {$ring_bottom + 0.5}]
        } else {
            set device sky130_fd_pr__nfet_01v8
            set tap ptap
            set contact ndc
            set w 2.0
            set l 2.0
            set gpc 0.275
            set row_pitch $n_pitch
            set gate_y [expr {$ring_bottom + 1.1}]
        }
        set nf [expr {$active + 2*$dummies}]
        set pitch [expr {$l + 0.29}]
        set y0 [expr {$gate_y + $gpc}]
        set ring_top [expr {$ring_bottom + $row_pitch}]
        set mid_y [expr {$y0 + $w/2}]
        set pad_half [expr {$l/2 - 0.02}]
        set bus_y [expr {$ring_bottom + 0.5}]

        draw::device_by_strip $inst $device $contact $ring_x0 $y0 \
            [list w $w l $l nf $nf guard 0 topc 0 botc 1]
        draw::ring $tap $ring_left $ring_bottom $ring_right $ring_top

        # sources up to the ring above, out drains onto the out bar
        set first_drain ""
        for {set s 0} {$s <= $nf} {incr s} {
            set x [expr {$ring_x0 + $s*$pitch}]
            set drain [expr {$s > $dummies && $s < $nf - $dummies && ($s - $dummies) % 2 == 1}]
            if {!$drain} {
                draw::rect m1 [expr {$x - 0.115}] [expr {$y0 + $w - 0.05}] \
                    [expr {$x + 0.115}] $ring_top
                continue
            }
            set net [lindex $pairs [expr {($s - $dummies) / 2}]]
            switch $net {
                diode {
                    draw::rect m1 [expr {$x - 0.115}] $gate_y [expr {$x + 0.115}] [expr {$y0 + 0.3}]
                }
                replica {
                    draw::kit via1_draw [expr {$x - 0.13}] [expr {$mid_y - 0.3}] \
                        [expr {$x + 0.13}] [expr {$mid_y + 0.3}]
                    draw::via2 $x $mid_y
                    set na_top [list $x $mid_y]
                }
                default {
                    if {$first_drain eq ""} {set first_drain $x}
                    draw::kit via1_draw [expr {$x - 0.13}] [expr {$mid_y - 0.3}] \
                        [expr {$x + 0.13}] [expr {$mid_y + 0.3}]
                }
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

        if {$type eq "p"} {
            # gate bar of the active fingers, picked up at its left end
            set g0 [expr {$ring_x0 + ($dummies + 0.5)*$pitch}]
            set g1 [expr {$ring_x0 + ($nf - $dummies - 0.5)*$pitch}]
            draw::rect m1 [expr {$g0 - $pad_half}] [expr {$gate_y - 0.215}] \
                [expr {$g1 + $pad_half}] [expr {$gate_y + 0.115}]
            draw::kit via1_draw [expr {$g0 - 0.3}] [expr {$gate_y - 0.18}] \
                [expr {$g0 + 0.3}] [expr {$gate_y + 0.08}]
            draw::rect m2 [lindex $trunk_left 0] [expr {$gate_y - 0.23}] \
                [expr {$g0 + 0.3}] [expr {$gate_y + 0.13}]
            lappend v2_stubs $gate_y
            continue
        }

        # Each pair has its own gate bar. vbn pairs are picked up on a metal2
        # bus at the bar, ng pairs through a stub down to a bus under it.
        set last_vbn 0
        set last_ng 0
        set p 0
        foreach net $pairs {
            set f [expr {$dummies + 2*$p}]
            set xd [expr {$ring_x0 + ($f + 1)*$pitch}]
            draw::rect m1 [expr {$xd - $pitch/2 - $pad_half}] [expr {$gate_y - 0.215}] \
                [expr {$xd + $pitch/2 + $pad_half}] [expr {$gate_y + 0.115}]
            if {$net eq "vbn"} {
                draw::kit via1_draw [expr {$xd - 0.3}] [expr {$gate_y - 0.18}] \
                    [expr {$xd + 0.3}] [expr {$gate_y + 0.08}]
                set last_vbn $xd
            } else {
                draw::rect m1 [expr {$xd - 0.35}] [expr {$bus_y - 0.2}] [expr {$xd + 0.35}] $gate_y
                draw::kit via1_draw [expr {$xd - 0.3}] [expr {$bus_y - 0.13}] \
                    [expr {$xd + 0.3}] [expr {$bus_y + 0.13}]
                set last_ng $xd
            }
            incr p
        }
        draw::rect m2 [lindex $trunk_left 0] [expr {$gate_y - 0.23}] \
            [expr {$last_vbn + 0.3}] [expr {$gate_y + 0.13}]
        draw::rect m2 [expr {$ng_trunk - 0.2}] [expr {$bus_y - 0.18}] \
            [expr {$last_ng + 0.3}] [expr {$bus_y + 0.18}]
        draw::via2 [expr {$ng_trunk + 0.2}] $bus_y
        lappend vbn_stubs $gate_y
        lappend ng_stubs $bus_y
    }

    # CONTROL ROW
    # The mirror XM34 (two fingers) and its diode XM33 are one lvt row of 4/4
    # fingers with a common gate bar: vdd, ng, vdd, na from the left. The
    # reference sits right of it in a ring of its own: XM32 and XM32B as eight
    # 2.3/2 fingers on one diffusion, with one dummy finger at each end. Its
    # strips read vss, vss, nb, vss, nb, na, nb, na, nb, vss, vss, so that
    # XM32B has the first three active fingers and the last, and XM32 the four
    # in between, as in the core's bias diode.
    set pc_x0 $ring_x0
    set pc_pitch 4.29
    set pc_w 4.0
    set pc_right [expr {$pc_x0 + 3*$pc_pitch + 0.545}]
    set pc_gate [expr {$c_base + 0.5}]
    set pc_y0 [expr {$pc_gate + 0.32}]
    set pc_mid [expr {$pc_y0 + $pc_w/2}]
    draw::device_by_strip xm33 sky130_fd_pr__pfet_01v8_lvt pdc $pc_x0 $pc_y0 \
        [list w $pc_w l 4 nf 3 guard 0 topc 0 botc 1]
    draw::ring ntap $ring_left $c_base $pc_right $c_top
    draw::rect nwell [expr {$ring_left - 0.385}] [expr {$c_base - 0.385}] \
        [expr {$pc_right + 0.385}] $p_base
    foreach s {0 2} {
        set x [expr {$pc_x0 + $s*$pc_pitch}]
        draw::rect m1 [expr {$x - 0.115}] [expr {$pc_y0 + $pc_w - 0.05}] [expr {$x + 0.115}] $c_top
    }
    set x_na [expr {$pc_x0 + 3*$pc_pitch}]
    draw::rect m1 [expr {$pc_x0 + 0.5*$pc_pitch - 1.98}] [expr {$pc_gate - 0.215}] \
        [expr {$x_na + 0.115}] [expr {$pc_gate + 0.115}]
    draw::rect m1 [expr {$x_na - 0.115}] $pc_gate [expr {$x_na + 0.115}] [expr {$pc_y0 + 0.3}]

    # ng to its trunk, which feeds the bus of every sink row
    set x_ng [expr {$pc_x0 + $pc_pitch}]
    draw::kit via1_draw [expr {$x_ng - 0.13}] [expr {$pc_mid - 0.3}] \
        [expr {$x_ng + 0.13}] [expr {$pc_mid + 0.3}]
    draw::rect m2 [expr {$ng_trunk - 0.2}] [expr {$pc_mid - 0.2}] [expr {$x_ng + 0.2}] [expr {$pc_mid + 0.2}]
    draw::via2 [expr {$ng_trunk + 0.2}] $pc_mid
    draw::rect m3 [expr {$ng_trunk - 0.2}] [expr {[lindex $ng_stubs 0] - 0.2}] \
        [expr {$ng_trunk + 0.2}] [expr {$pc_mid + 0.2}]

    set nc_pitch 2.29
    set nc_w 2.3
    set nc_nets {vss vss nb vss nb na nb na nb vss vss}
    set nc_fingers [expr {[llength $nc_nets] - 1}]
    set nc_left [expr {$pc_right + 1.0}]
    set nc_x0 [expr {$nc_left + 0.545}]
    set nc_right [expr {$nc_x0 + $nc_fingers*$nc_pitch + 0.545}]
    set nc_gate [expr {$c_base + 0.5}]
    set nc_y0 [expr {$nc_gate + 0.275}]
    set y_nb [expr {$nc_y0 + 0.55}]
    set y_na [expr {$nc_y0 + 1.75}]
    draw::device_by_strip xm32 sky130_fd_pr__nfet_01v8 ndc $nc_x0 $nc_y0 \
        [list w $nc_w l 2 nf $nc_fingers guard 0 topc 0 botc 1]
    draw::ring ptap $nc_left $c_base $nc_right $c_top
    set na_strips [list $x_na]
    set nb_strips {}
    for {set s 0} {$s <= $nc_fingers} {incr s} {
        set x [expr {$nc_x0 + $s*$nc_pitch}]
        switch [lindex $nc_nets $s] {
            vss {
                draw::rect m1 [expr {$x - 0.115}] [expr {$nc_y0 + $nc_w - 0.05}] [expr {$x + 0.115}] $c_top
            }
            na {lappend na_strips $x}
            nb {lappend nb_strips $x}
        }
    }
    foreach f [list 0 [expr {$nc_fingers - 1}]] {
        set x [expr {$nc_x0 + ($f + 0.5)*$nc_pitch}]
        draw::rect m1 [expr {$x - 0.25}] $c_base [expr {$x + 0.25}] $nc_gate
    }
    set g0 [expr {$nc_x0 + 1.5*$nc_pitch}]
    set g1 [expr {$nc_x0 + ($nc_fingers - 1.5)*$nc_pitch}]
    draw::rect m1 [expr {$g0 - 0.98}] [expr {$nc_gate - 0.215}] \
        [expr {$g1 + 0.98}] [expr {$nc_gate + 0.115}]
    draw::kit via1_draw [expr {$g0 - 0.3}] [expr {$nc_gate - 0.18}] \
        [expr {$g0 + 0.3}] [expr {$nc_gate + 0.08}]
    draw::rect m2 [lindex $trunk_left 0] [expr {$nc_gate - 0.23}] \
        [expr {$g0 + 0.3}] [expr {$nc_gate + 0.13}]
    lappend vbn_stubs $nc_gate

    # NB AND NA
    # Each on a metal2 bar across the reference's strips, na from the diode
    # XM33 and then up on metal3 to the replica drain
    foreach {y strips} [list $y_nb $nb_strips $y_na $na_strips] {
        foreach x $strips {
            draw::kit via1_draw [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
        }
        draw::rect m2 [expr {[lindex $strips 0] - 0.2}] [expr {$y - 0.2}] \
            [expr {[lindex $strips end] + 0.2}] [expr {$y + 0.2}]
    }
    draw::via2 $x_na $y_na
    lassign $na_top xr yr
    draw::rect m3 [expr {$x_na - 0.2}] [expr {$y_na - 0.2}] [expr {$x_na + 0.2}] [expr {$yr + 0.2}]
    draw::rect m3 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$x_na + 0.2}] [expr {$yr + 0.2}]

    # One well over the whole XM8 region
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

    # The control row's ntap ring reaches vdd through the XM8 row above it.
    draw::rect m1 [expr {$ring_left - 0.115}] $c_top [expr {$ring_left + 0.115}] $p_base
    draw::rect m1 [expr {$pc_right - 0.115}] $c_top [expr {$pc_right + 0.115}] $p_base

    # vss under the bottom ring
    draw::kit via1_draw [expr {$xc - 3}] [expr {$n_base - 0.13}] [expr {$xc + 3}] [expr {$n_base + 0.13}]
    draw::rect m2 [expr {$xc - 3.2}] 0.1 [expr {$xc + 3.2}] [expr {$n_base + 0.18}]
    lappend pads vss [list [expr {$xc - 3}] 0 [expr {$xc + 3}] 1.2]

    # The control row's ptap ring reaches vss through the top sink row.
    draw::rect m1 [expr {$nc_right - 0.115}] $n_top [expr {$nc_right + 0.115}] $c_base
    draw::rect m1 [expr {$nc_left - 0.115}] $n_top [expr {$nc_left + 0.115}] $c_base

    set y [expr {($v2_lo + $v2_hi)/2}]
    lappend pads v2 [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]]
    set y [expr {($out_lo + $out_hi)/2}]
    lappend pads out [list [expr {$ox0 - 0.1}] [expr {$y - 1.5}] [expr {$ox1 + 0.1}] [expr {$y + 1.5}]]
    set y [expr {[lindex $vbn_stubs 0] - 0.05}]
    lappend pads vbn [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]]

    # Pad centres (um from the cell origin) for the core's risers
    set ::adfbamp_stage3_pads [dict create]
    foreach {name pad} $pads {
        lassign $pad x1 y1 x2 y2
        draw::rect m3 $x1 $y1 $x2 $y2
        draw::rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        draw::rect m2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        draw::rect m3 $x1 $y1 $x2 $y2
        label $name c m3
        port make
        dict set ::adfbamp_stage3_pads $name [list [expr {($x1 + $x2)/2}] [expr {($y1 + $y2)/2}]]
    }

    select clear
    box values 0 0 0 0
}
