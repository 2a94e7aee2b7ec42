source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

# KNEE ROW HELPERS
# A knee row is a list of devices, each {name device w l strips gates ?room?
# ?lower?}, placed left to right with room (1.2 um unless given) between the
# end strips of neighbours. A gate list of one net covers every finger. A
# device given lower sits that far below the row's line, with its gate bar, so
# that a wider finger still clears the ring above.
namespace eval stage3 {}

proc stage3::place {devices x0} {
    set row [dict create]
    set x $x0
    foreach device $devices {
        lassign $device name kind w l strips gates room lower
        set nf [expr {[llength $strips] - 1}]
        if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
        if {[llength $gates] != $nf} {error "$name has $nf fingers and [llength $gates] gates"}
        set pitch [expr {$l + 0.29}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + $k*$pitch}]}
        if {$lower eq ""} {set lower 0}
        dict set row $name [dict create kind $kind w $w l $l strips $strips gates $gates xs $xs \
            lower $lower]
        set x [expr {[lindex $xs end] + ($room eq "" ? 1.2 : $room)}]
    }
    return $row
}

proc stage3::strip {row name k} {
    lindex [dict get $row $name xs] $k
}

proc stage3::finger {row name k} {
    set xs [dict get $row $name xs]
    expr {([lindex $xs $k] + [lindex $xs [expr {$k + 1}]]) / 2.0}
}

# Devices, ring and the wiring that stays in the row: strips on the ring net up
# to the top side, dummy gates down to the bottom side, a gate bar over each run
# of fingers on one net, and end strips on their own gate net tied down to it.
# A strip between two gate pads cannot be tied in metal1, so a diode drain must
# be an end strip.
proc stage3::draw_row {row y0 tap ring_net ring_left ring_bottom ring_right ring_top} {
    set gpc [expr {$tap eq "ntap" ? 0.32 : 0.275}]
    set y_gate [expr {$y0 - $gpc}]
    dict for {name device} $row {
        dict with device {}
        set y_strip [expr {$y0 - $lower}]
        set y_bar [expr {$y_gate - $lower}]
        set nf [llength $gates]
        set contact [expr {[string match pfet* $kind] ? "pdc" : "ndc"}]
        draw::device_by_strip $name sky130_fd_pr__$kind $contact [lindex $xs 0] $y_strip \
            [list w $w l $l nf $nf guard 0 topc 0 botc 1]
        set half [expr {$l/2 - 0.02}]
        foreach net $strips x $xs {
            if {$net eq $ring_net} {
                draw::rect m1 [expr {$x - 0.115}] [expr {$y_strip + $w - 0.05}] [expr {$x + 0.115}] $ring_top
            }
        }
        set run {}
        for {set f 0} {$f <= $nf} {incr f} {
            set net [expr {$f < $nf ? [lindex $gates $f] : ""}]
            if {[llength $run] && $net ne [lindex $run 0]} {
                lassign $run gate first last
                set x0 [expr {[finger $row $name $first] - $half}]
                set x1 [expr {[finger $row $name $last] + $half}]
                if {$first == 0 && [lindex $strips 0] eq $gate} {
                    set x [lindex $xs 0]
                    draw::rect m1 [expr {$x - 0.115}] [expr {$y_bar - 0.115}] [expr {$x + 0.115}] [expr {$y_strip + 0.1}]
                    set x0 [expr {$x - 0.115}]
                }
                if {$last == $nf - 1 && [lindex $strips end] eq $gate} {
                    set x [lindex $xs end]
                    draw::rect m1 [expr {$x - 0.115}] [expr {$y_bar - 0.115}] [expr {$x + 0.115}] [expr {$y_strip + 0.1}]
                    set x1 [expr {$x + 0.115}]
                }
                draw::rect m1 $x0 [expr {$y_bar - 0.115}] $x1 [expr {$y_bar + 0.115}]
                set run {}
            }
            if {$net eq ""} break
            if {$net eq $ring_net} {
                set x [finger $row $name $f]
                set drop [expr {min($half, 0.25)}]
                draw::rect m1 [expr {$x - $drop}] $ring_bottom [expr {$x + $drop}] $y_bar
                continue
            }
            if {[llength $run]} {lset run 2 $f} else {set run [list $net $f $f]}
        }
        for {set k 1} {$k < $nf} {incr k} {
            set net [lindex $strips $k]
            if {$net ne $ring_net && $net in [lrange $gates [expr {$k - 1}] $k]} {
                error "$name strip $k is a diode drain between two gate pads"
            }
        }
    }
    draw::ring $tap $ring_left $ring_bottom $ring_right $ring_top
    return $y_gate
}

# A via1 on a strip of 1 um or more at y, with its metal2, and a via2 if asked
proc stage3::stack {x y {up 1}} {
    draw::kit via1_draw [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    draw::rect m2 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    if {$up} {draw::via2 $x $y}
}

# A via1 on a gate bar at x, with its metal2, and a via2 if asked
proc stage3::gate_via {x y_gate {up 1}} {
    draw::rect m1 [expr {$x - 0.3}] [expr {$y_gate - 0.215}] [expr {$x + 0.3}] [expr {$y_gate + 0.115}]
    draw::kit via1_draw [expr {$x - 0.3}] [expr {$y_gate - 0.18}] [expr {$x + 0.3}] [expr {$y_gate + 0.08}]
    draw::rect m2 [expr {$x - 0.35}] [expr {$y_gate - 0.23}] [expr {$x + 0.35}] [expr {$y_gate + 0.13}]
    if {$up} {draw::via2 $x [expr {$y_gate - 0.05}]}
}

# A metal1 stub from y_from to a metal2 line at y, with its via1
proc stage3::stub {x y_from y} {
    draw::rect m1 [expr {$x - 0.115}] [expr {min($y_from, $y)}] [expr {$x + 0.115}] [expr {max($y_from, $y)}]
    draw::via1 $x $y
}

proc stage3::line {y xs} {
    draw::rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

proc stage3::column {x y0 y1} {
    draw::rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.17}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.17}]
}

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

    # Knee rows between the control row and XM8: three p-tap rings that share
    # their sides, then an n-tap ring under the lowest XM8 row. The first row
    # has a metal2 line under its gate bars (vbn and nu) and one over its
    # strips (nx), the second one over its strips (nv and p2) and the third one
    # over its strips (na). The n-tap row has three over its strips (nk, nv
    # beside nw, and nt).
    set n2_bottom [expr {$c_top + 1.4}]
    set n2_below [expr {$n2_bottom + 0.6}]
    set n2_gate [expr {$n2_below + 0.6}]
    set n2_y0 [expr {$n2_gate + 0.275}]
    set n2_line [expr {$n2_y0 + 1.0 + 0.55}]
    set n2_top [expr {$n2_line + 0.6}]
    set n1_gate [expr {$n2_top + 0.5}]
    set n1_y0 [expr {$n1_gate + 0.275}]
    set n1_line [expr {$n1_y0 + 1.3}]
    set n1_top [expr {$n1_line + 0.6}]
    set n0_gate [expr {$n1_top + 0.5}]
    set n0_y0 [expr {$n0_gate + 0.275}]
    set n0_line [expr {$n0_y0 + 1.0 + 0.55}]
    set n0_top [expr {$n0_line + 0.6}]
    set pk_bottom [expr {$n0_top + 1.4}]
    set pk_gate [expr {$pk_bottom + 0.5}]
    set pk_y0 [expr {$pk_gate + 0.32}]
    set pk_nk [expr {$pk_y0 + 1.0 + 0.55}]
    set pk_nv [expr {$pk_nk + 0.6}]
    set pk_nt [expr {$pk_nv + 0.6}]
    set p_base [expr {$pk_nt + 0.6}]
    set p_top [expr {$p_base + $p_rows*$p_pitch}]

    # Rows from the bottom (name, type, dummies per end, fingers, ring bottom).
    # The sink rows hold twelve 2/2 fingers each, in pairs that share a drain:
    # B A B B A B, with A a pair of the floor XM9 and B a pair of XM36. A pair
    # is one gate net, or two for a pair split between its fingers. Ten of the
    # sixteen A fingers are XM9 and the other six XM9D, off with their gates
    # on vss, so that every row keeps its pattern: the first A of the lowest
    # and the third row and the last A of the highest are off. Four of the five
    # A pairs on are placed point-symmetrically about the rows' centre, and the
    # fifth is the last A of the second row. The third pair of the third row is
    # the diode XM35 and XM35D, off, so that the diode is a unit of the sink
    # row itself.
    # XM8 is four rows of 1/1 fingers with even counts, which puts sources at
    # both active ends. The two replica fingers XM30 and XM31 share the na
    # drain at the left end of the lowest row, next to its dummy, and the
    # knee's two fingers XM60 and XM60B share the nk drain beside them. Every
    # XM8 row is 26 active fingers and a dummy at each end.
    set rows {}
    for {set k 0} {$k < $n_rows} {incr k} {
        set pairs [lindex {
            {ng off ng ng vbn ng}
            {ng vbn ng ng vbn ng}
            {ng off {diode off} ng vbn ng}
            {ng vbn ng ng off ng}
        } $k]
        lappend rows [list xm9_$k n 2 $pairs [expr {$n_base + $k*$n_pitch}]]
    }
    lappend rows [list xm8_0 p 1 [concat replica knee [lrepeat 11 out]] $p_base]
    lappend rows [list xm8_1 p 1 [lrepeat 13 out] [expr {$p_base + $p_pitch}]]
    lappend rows [list xm8_2 p 1 [lrepeat 13 out] [expr {$p_base + 2*$p_pitch}]]
    lappend rows [list xm8_3 p 1 [lrepeat 13 out] [expr {$p_base + 3*$p_pitch}]]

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
            if {"diode" in $net} {set net diode}
            switch $net {
                diode {
                    # held off the next gate's contact metal on the right
                    draw::rect m1 [expr {$x - 0.115}] $gate_y [expr {$x + 0.025}] [expr {$y0 + 0.3}]
                }
                replica - knee {
                    draw::kit via1_draw [expr {$x - 0.13}] [expr {$mid_y - 0.3}] \
                        [expr {$x + 0.13}] [expr {$mid_y + 0.3}]
                    draw::via2 $x $mid_y
                    set top($net) [list $x $mid_y]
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
            if {![llength $v2_stubs]} {set v2_foot $gate_y}
            lappend v2_stubs $gate_y
            continue
        }

        # Each pair has its own gate bar, or one a finger where the pair is
        # split. vbn gates are picked up on a metal2 bus at the bar, ng gates
        # through a stub down to a bus under it, and off gates drop to the
        # ring. The diode finger's bar runs on to its drain's tie.
        set last_vbn 0
        set last_ng 0
        set p 0
        foreach nets $pairs {
            set f [expr {$dummies + 2*$p}]
            set xd [expr {$ring_x0 + ($f + 1)*$pitch}]
            set x0 [expr {$xd - $pitch/2 - $pad_half}]
            set x1 [expr {$xd + $pitch/2 + $pad_half}]
            if {[llength $nets] == 1} {
                set fingers [list $nets $xd $x0 $x1]
            } elseif {[lindex $nets 0] eq "diode"} {
                set fingers [list ng [expr {$xd - $pitch/2}] $x0 [expr {$xd + 0.025}] \
                    [lindex $nets 1] [expr {$xd + $pitch/2}] [expr {$xd + 0.165}] $x1]
            } else {
                set fingers [list [lindex $nets 0] [expr {$xd - $pitch/2}] $x0 [expr {$xd - 0.07}] \
                    [lindex $nets 1] [expr {$xd + $pitch/2}] [expr {$xd + 0.07}] $x1]
            }
            foreach {net x bar0 bar1} $fingers {
                draw::rect m1 $bar0 [expr {$gate_y - 0.215}] $bar1 [expr {$gate_y + 0.115}]
                if {$net eq "vbn"} {
                    draw::kit via1_draw [expr {$x - 0.3}] [expr {$gate_y - 0.18}] \
                        [expr {$x + 0.3}] [expr {$gate_y + 0.08}]
                    set last_vbn [expr {max($last_vbn, $x)}]
                } elseif {$net eq "off"} {
                    draw::rect m1 [expr {$x - 0.25}] $ring_bottom [expr {$x + 0.25}] $gate_y
                } else {
                    draw::rect m1 [expr {$x - 0.35}] [expr {$bus_y - 0.2}] [expr {$x + 0.35}] $gate_y
                    draw::kit via1_draw [expr {$x - 0.3}] [expr {$bus_y - 0.13}] \
                        [expr {$x + 0.3}] [expr {$bus_y + 0.13}]
                    set last_ng [expr {max($last_ng, $x)}]
                }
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
    # The mirror XM34 and its diode XM33 are two lvt 4/4 fingers on one
    # diffusion with a common gate bar: ng, vdd, na from the left. The
    # reference sits right of it in a ring of its own: XM32 and XM32B as eight
    # 2.3/2 fingers on one diffusion, with one dummy finger at each end. Its
    # strips read vss, vss, nb, vss, nb, na, nb, na, nb, vss, vss, so that
    # XM32B has the first three active fingers and the last, and XM32 the four
    # in between, as in the core's bias diode.
    set pc_x0 $ring_x0
    set pc_pitch 4.29
    set pc_w 4.0
    set pc_right [expr {$pc_x0 + 2*$pc_pitch + 0.545}]
    set pc_gate [expr {$c_base + 0.5}]
    set pc_y0 [expr {$pc_gate + 0.32}]
    set pc_mid [expr {$pc_y0 + $pc_w/2}]
    draw::device_by_strip xm33 sky130_fd_pr__pfet_01v8_lvt pdc $pc_x0 $pc_y0 \
        [list w $pc_w l 4 nf 2 guard 0 topc 0 botc 1]
    draw::ring ntap $ring_left $c_base $pc_right $c_top
    draw::rect nwell [expr {$ring_left - 0.385}] [expr {$c_base - 0.385}] \
        [expr {$pc_right + 0.385}] [expr {$c_top + 0.385}]
    set x [expr {$pc_x0 + $pc_pitch}]
    draw::rect m1 [expr {$x - 0.115}] [expr {$pc_y0 + $pc_w - 0.05}] [expr {$x + 0.115}] $c_top
    set x_na [expr {$pc_x0 + 2*$pc_pitch}]
    draw::rect m1 [expr {$pc_x0 + 0.5*$pc_pitch - 1.98}] [expr {$pc_gate - 0.215}] \
        [expr {$x_na + 0.115}] [expr {$pc_gate + 0.115}]
    draw::rect m1 [expr {$x_na - 0.115}] $pc_gate [expr {$x_na + 0.115}] [expr {$pc_y0 + 0.3}]

    # ng to its trunk, which feeds the bus of every sink row
    set x_ng $pc_x0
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
    # The reference keeps the place that the knee rows' ties and the out
    # trunk are laid out for, 5.29 um right of the control row's ring.
    set nc_left [expr {$pc_right + 5.29}]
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
    # Each on a metal2 bar across the reference's strips. The na bar starts at
    # the diode XM33 and has a via2 in the gap between the rings, where na
    # rises on metal3 to the line of the first knee row.
    set x_na2 13.9
    foreach {y strips} [list $y_nb $nb_strips $y_na $na_strips] {
        foreach x $strips {
            draw::kit via1_draw [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
        }
        draw::rect m2 [expr {[lindex $strips 0] - 0.2}] [expr {$y - 0.2}] \
            [expr {[lindex $strips end] + 0.2}] [expr {$y + 0.2}]
    }
    draw::via2 $x_na2 $y_na


    # KNEE ROWS
    # The first row holds XM67 as one 2.1/0.5 finger set 0.42 um below the
    # row's line with its gate bar, so that its diffusion ends 0.385 um short
    # of the tap above, where a 1.68 um finger ended. Then come the diode
    # XM66, the pair XMG/XMH, the deep boost's dead zone XM77 as four 0.6/2
    # fingers beside the half unit XM61 of the same finger, the power-up
    # switches XM63/XM69 on one diffusion, the 0.42/8 dead zone XMQ and the
    # follower's sink XM74 (0.42/4). The second holds the other dead zone XMD
    # (1.05/8) with its nv drain on the right, the heavy range's dead zone XMD2
    # (0.45/8) with its source on the left and its nvh drain on the right, its
    # switch XMS (1/0.5) with nvh on the left and nv on the right, and the
    # catcher's sink XMB3 (0.42/16). The third holds the deep
    # boost's mirror XM78/XM79 as 25 1/0.5 fingers on one diffusion with the
    # diode at its left end and a dummy at its right, the square-law sink XM75
    # as six fingers, then the lvt pair XM73 and XM71 side by side and the
    # diode XM72. The n-tap row holds the copies of the knee diode as fourteen
    # 1/0.5 fingers on one diffusion: XM62 at the nk end, XM65/XMF/XM65 as
    # pairs with XMF centred, XM70 as a pair and XM76 as five fingers at the nd
    # end. Then XMR as one 1/1 finger in the room its six fingers had, so that
    # the rest of the row keeps its place, XMC as two lvt 1/0.5 fingers, XMB2,
    # XMB1 as two pairs of 1/0.5 fingers, and the pair XMI/XMJ. A dummy that
    # is not shorted would be a device of its own, so each row has dummies only
    # where both strips are on its ring's net.
    set n2 [stage3::place {
        {xm67 nfet_01v8 1.68 0.5 {v2 vss} nq {} 0}
        {xm66 nfet_01v8 1 0.5 {nq vss} nq}
        {xmg_xmh nfet_01v8 1 0.5 {nv vss nw} nv}
        {xm77 nfet_01v8 0.6 2 {vss nd vss nd vss} vbn}
        {xm61 nfet_01v8 0.6 2 {nk ns} vbn}
        {xm63_xm69 nfet_01v8 1 0.5 {ns nz vss} {gh nu}}
        {xmq nfet_01v8 0.42 8 {nq vss} vbn}
        {xm74 nfet_01v8 0.42 4 {nx vss} vbn}
    } $ring_x0]
    set n1 [stage3::place {
        {xmd nfet_01v8 1.05 8 {vss nv} vbn}
        {xmd2 nfet_01v8 0.45 8 {vss nvh} vbn}
        {xms nfet_01v8 1 0.5 {nvh nv} heavy}
        {xmb3 nfet_01v8 0.42 16 {p2 vss} vbn}
    } $ring_x0]
    set n0 [stage3::place [list \
        [list xm78_xm79 nfet_01v8 1 0.5 [concat nd vss [lrepeat 12 na vss] vss] \
            [concat [lrepeat 25 nd] vss]] \
        {xm75 nfet_01v8 1 0.5 {vss na vss na vss na vss} nx} \
        {xm73 nfet_01v8_lvt 1 0.5 {nx vdd} nt} \
        {xm71 nfet_01v8_lvt 1 0.5 {nt nm nt} nt} \
        {xm72 nfet_01v8 1 0.5 {nm vss nm} nm} \
    ] $ring_x0]
    set pk [stage3::place {
        {knee_mirror pfet_01v8 1 0.5 {nk vdd nq vdd nv vdd nq vdd nt vdd nd vdd nd vdd nd} nk}
        {xmr pfet_01v8 1 1 {vdd nk} nl 7.65}
        {xmc pfet_01v8_lvt 1 0.5 {nk ns nk} p2}
        {xmb2 pfet_01v8_lvt 1 0.5 {p2 p1} p2}
        {xmb1 pfet_01v8 1 0.5 {p1 vdd p1} p1}
        {xmb1b pfet_01v8 1 0.5 {p1 vdd p1} p1}
        {xmi_xmj pfet_01v8 1 0.5 {nw vdd v1} nw}
    } $ring_x0]
    # The p-tap rings end at the right side of the others, because a side
    # that ends on the middle of another puts its tap contacts too close to
    # the other's.
    set n2_right $ring_right
    foreach {row name k} [list $n2 xm74 1 $n1 xmb3 1 $n0 xm72 2] {
        set n2_right [expr {max([stage3::strip $row $name $k] + 0.545, $n2_right)}]
    }
    stage3::draw_row $n2 $n2_y0 ptap vss $ring_left $n2_bottom $n2_right $n2_top
    stage3::draw_row $n1 $n1_y0 ptap vss $ring_left $n2_top $n2_right $n1_top
    stage3::draw_row $n0 $n0_y0 ptap vss $ring_left $n1_top $n2_right $n0_top
    stage3::draw_row $pk $pk_y0 ntap vdd $ring_left $pk_bottom $ring_right $p_base
    set n2_mid [expr {$n2_y0 + 0.5}]
    set n0_mid [expr {$n0_y0 + 0.5}]
    set pk_mid [expr {$pk_y0 + 0.5}]

    # Metal3 columns between the rows, by net
    lassign $top(replica) x_rep yr
    lassign $top(knee) x_nk yk
    set x_v2 $ng_trunk
    # nq stands right of the gap's middle, where its gate via clears the source
    # strip of the lowered XM67
    set x_nq [expr {([stage3::strip $n2 xm67 1] + [stage3::strip $n2 xm66 0]) / 2 + 0.05}]
    set x_nv [stage3::strip $n2 xmg_xmh 0]
    # nw rises clear of the knee drain's column
    set x_nw [expr {[stage3::strip $n2 xmg_xmh 2] + 0.9}]
    set x_nd [stage3::strip $n2 xm77 1]
    set x_nk2 [stage3::strip $n2 xm61 0]
    set x_ns2 [expr {([stage3::strip $n2 xm61 1] + [stage3::strip $n2 xm63_xm69 0]) / 2}]
    set x_ns [stage3::strip $pk xmc 1]
    set x_p2 [stage3::finger $pk xmb2 0]
    set x_nl [stage3::finger $pk xmr 0]
    set x_v1 [stage3::strip $pk xmi_xmj 2]
    set x_nx [stage3::strip $n0 xm73 0]
    set x_vdd [stage3::strip $n0 xm73 1]
    set x_nt [expr {[stage3::strip $n0 xm72 2] + 0.8}]
    # v1's pad stays left of the XMJ drain, because the load-range block's
    # heavy riser stands under the drain in the core
    set x_v1_pad 28.335
    set x_gh 25.0
    set x_nu 26.6
    set x_heavy_pad 17.155
    set x_tie 10.5

    # bars across the breaks: nq from XM67's lowered bar up a riser under the
    # nq gate via to XM66, ns from XM61 to XM63, nt from XM73 to XM71, p2 from
    # XMC to XMB2, p1 from XMB2 to XMB1 and on to its second pair, nvh from
    # XMD2 to XMS, and vbn from the gate bar of XMD to that of XMD2 and from
    # XMQ to XM74. The riser is as wide as the via's metal1, which leaves no
    # notch under it.
    set x [stage3::finger $n2 xm67 0]
    set y [expr {$n2_gate - [dict get $n2 xm67 lower]}]
    draw::rect m1 [expr {$x - 0.23}] [expr {$y - 0.115}] $x_nq [expr {$y + 0.115}]
    draw::rect m1 [expr {$x_nq - 0.35}] [expr {$y - 0.115}] [expr {$x_nq + 0.35}] $n2_gate
    draw::rect m1 $x_nq [expr {$n2_gate - 0.115}] \
        [expr {[stage3::strip $n2 xm66 0] + 0.115}] [expr {$n2_gate + 0.115}]
    draw::rect m1 [stage3::strip $n2 xm61 1] [expr {$n2_y0 + 0.05}] \
        [stage3::strip $n2 xm63_xm69 0] [expr {$n2_y0 + 0.95}]
    set x [stage3::finger $n0 xm73 0]
    draw::rect m1 $x [expr {$n0_gate - 0.115}] \
        [expr {[stage3::strip $n0 xm71 0] + 0.115}] [expr {$n0_gate + 0.115}]
    set x [stage3::finger $pk xmc 0]
    draw::rect m1 [expr {$x - 0.23}] [expr {$pk_gate - 0.115}] \
        [expr {[stage3::strip $pk xmb2 0] + 0.115}] [expr {$pk_gate + 0.115}]
    draw::rect m1 [stage3::strip $pk xmb2 1] [expr {$pk_y0 + 0.05}] \
        [stage3::strip $pk xmb1 0] [expr {$pk_y0 + 0.95}]
    draw::rect m1 [stage3::strip $pk xmb1 2] [expr {$pk_y0 + 0.05}] \
        [stage3::strip $pk xmb1b 0] [expr {$pk_y0 + 0.95}]
    draw::rect m1 [stage3::strip $n1 xmd2 1] [expr {$n1_y0 + 0.05}] \
        [stage3::strip $n1 xms 0] [expr {$n1_y0 + 0.55}]
    draw::rect m1 [expr {[stage3::finger $n1 xmd 0] + 3.8}] [expr {$n1_gate - 0.115}] \
        [expr {[stage3::finger $n1 xmd2 0] - 3.8}] [expr {$n1_gate + 0.115}]
    draw::rect m1 [expr {[stage3::finger $n2 xmq 0] + 3.8}] [expr {$n2_gate - 0.115}] \
        [expr {[stage3::finger $n2 xm74 0] - 1.8}] [expr {$n2_gate + 0.115}]

    # na: the replica drain down to the third row's line, which joins the
    # XM79 and XM75 drains, and on down to the reference's na bar
    set xs [list $x_rep $x_na2]
    set drains {xm75 1 xm75 3 xm75 5}
    for {set k 2} {$k <= 24} {incr k 2} {lappend drains xm78_xm79 $k}
    foreach {name k} $drains {
        set x [stage3::strip $n0 $name $k]
        stage3::stub $x [expr {$n0_y0 + 0.95}] $n0_line
        lappend xs $x
    }
    stage3::line $n0_line $xs
    draw::via2 $x_rep $n0_line
    draw::via2 $x_na2 $n0_line
    stage3::column $x_rep $n0_line $yr
    stage3::column $x_na2 $y_na $n0_line

    # nk: the XM60 drain, the n-tap row's line (XM62, XMR, XMC) and XM61
    set xs [list $x_nk $x_nk2]
    foreach {name k} {knee_mirror 0 xmr 1 xmc 0 xmc 2} {
        set x [stage3::strip $pk $name $k]
        stage3::stub $x [expr {$pk_y0 + 0.95}] $pk_nk
        lappend xs $x
    }
    stage3::line $pk_nk $xs
    draw::via2 $x_nk $pk_nk
    draw::via2 $x_nk2 $pk_nk
    stage3::column $x_nk $pk_nk $yk
    # on the middle of XM61's 0.6 um strip
    set y_nk2 [expr {$n2_y0 + 0.3}]
    stage3::stack $x_nk2 $y_nk2
    stage3::column $x_nk2 $y_nk2 $pk_nk

    # nq: the XM65 drains on a bar over the mirror, down to the gate bar
    # between XM67 and the XM66 diode
    foreach k {2 6} {stage3::stack [stage3::strip $pk knee_mirror $k] $pk_mid 0}
    draw::rect m2 [expr {$x_nq - 0.2}] [expr {$pk_mid - 0.4}] \
        [expr {[stage3::strip $pk knee_mirror 6] + 0.2}] [expr {$pk_mid + 0.4}]
    draw::via2 $x_nq $pk_mid
    stage3::gate_via $x_nq $n2_gate
    stage3::column $x_nq [expr {$n2_gate - 0.05}] $pk_mid

    # the XMQ drain up into the second row, and along it to the nq column
    set x [stage3::strip $n2 xmq 0]
    set n1_run [expr {$n1_y0 + 0.25}]
    stage3::stub $x [expr {$n2_y0 + 0.37}] $n2_line
    draw::rect m2 [expr {$x - 0.2}] [expr {$n2_line - 0.2}] [expr {$x + 0.2}] [expr {$n1_run + 0.2}]
    stage3::line $n1_run [list $x_nq $x]
    draw::via2 $x_nq $n1_run

    # nv and nw: the XMF drain and the XMI diode down to the XMG/XMH pair,
    # nv through the line of the second row to the XMD and XMS drains. nw
    # leaves the XMH drain on a short metal2 jog.
    set x [stage3::strip $pk knee_mirror 4]
    stage3::stub $x [expr {$pk_y0 + 0.95}] $pk_nv
    stage3::line $pk_nv [list $x_nv $x]
    set x [stage3::strip $pk xmi_xmj 0]
    stage3::stub $x [expr {$pk_y0 + 0.95}] $pk_nv
    stage3::line $pk_nv [list $x_nw $x]
    set x0 [stage3::strip $n1 xmd 1]
    set xs [stage3::strip $n1 xms 1]
    set x1 [stage3::strip $n1 xmb3 0]
    foreach x [list $x0 $xs $x1] {stage3::stub $x [expr {$n1_y0 + 0.37}] $n1_line}
    stage3::line $n1_line [list $x_nv $xs]
    stage3::line $n1_line [list $x_p2 $x1]
    foreach x [list $x_nv $x_nw] {
        draw::via2 $x $pk_nv
        draw::via2 $x $n2_mid
        stage3::column $x $n2_mid $pk_nv
    }
    draw::via2 $x_nv $n1_line
    stage3::stack $x_nv $n2_mid 0
    set x [stage3::strip $n2 xmg_xmh 2]
    stage3::stack $x $n2_mid 0
    draw::rect m2 $x [expr {$n2_mid - 0.2}] $x_nw [expr {$n2_mid + 0.2}]

    # nd: the XM76 drains on a bar over the mirror, down to the gate of the
    # XM78 diode on a metal2 line under the third row's gate bar, and on down
    # to the XM77 drains. The line meets the gate bar only at the diode's own
    # finger, clear of the XM79 gates.
    foreach k {10 12 14} {stage3::stack [stage3::strip $pk knee_mirror $k] $pk_mid 0}
    stage3::line $pk_mid [list [stage3::strip $pk knee_mirror 10] [stage3::strip $pk knee_mirror 14]]
    draw::via2 $x_nd $pk_mid
    set x [stage3::finger $n0 xm78_xm79 0]
    stage3::gate_via $x $n0_gate 0
    draw::rect m2 $x [expr {$n0_gate - 0.23}] $x_nd [expr {$n0_gate + 0.13}]
    draw::via2 $x_nd [expr {$n0_gate - 0.05}]
    set y_nd [expr {$n2_y0 + 0.3}]
    foreach k {1 3} {stage3::stack [stage3::strip $n2 xm77 $k] $y_nd 0}
    stage3::line $y_nd [list $x_nd [stage3::strip $n2 xm77 3]]
    draw::via2 $x_nd $y_nd
    stage3::column $x_nd $y_nd $pk_mid

    # nt: the XM70 drain on the n-tap row's top line to a column right of the
    # rows, and down to the XM71 diode on the third row's middle
    set x [stage3::strip $pk knee_mirror 8]
    stage3::stub $x [expr {$pk_y0 + 0.95}] $pk_nt
    stage3::line $pk_nt [list $x $x_nt]
    draw::via2 $x_nt $pk_nt
    set x [stage3::strip $n0 xm71 2]
    stage3::stack $x $n0_mid 0
    draw::rect m2 $x [expr {$n0_mid - 0.2}] $x_nt [expr {$n0_mid + 0.2}]
    draw::via2 $x_nt $n0_mid
    stage3::column $x_nt $n0_mid $pk_nt

    # nm: the middle strip of XM71 down to the gate bar of XM72
    set x [stage3::strip $n0 xm71 1]
    set x1 [stage3::finger $n0 xm72 0]
    stage3::stack $x $n0_mid 0
    stage3::gate_via $x1 $n0_gate 0
    draw::rect m2 [expr {$x - 0.2}] [expr {$n0_gate - 0.23}] [expr {$x + 0.2}] $n0_mid
    draw::rect m2 $x [expr {$n0_gate - 0.23}] $x1 [expr {$n0_gate + 0.13}]

    # nx: the XM74 drain up to the XM73 source, and down from there to the
    # gate bar of XM75. The XM73 drain reaches the n-tap ring above on its
    # own column. Both via2 stand upright, because the two strips are one
    # finger apart.
    set x [stage3::strip $n2 xm74 0]
    stage3::stub $x [expr {$n2_y0 + 0.37}] $n2_line
    stage3::line $n2_line [list $x $x_nx]
    draw::via2 $x_nx $n2_line
    stage3::stack $x_nx $n0_mid 0
    draw::via2 $x_nx $n0_mid 1 2
    stage3::column $x_nx $n2_line $n0_mid
    set x [stage3::finger $n0 xm75 5]
    stage3::gate_via $x $n0_gate 0
    draw::rect m2 [expr {$x_nx - 0.2}] [expr {$n0_gate - 0.23}] [expr {$x_nx + 0.2}] $n0_mid
    draw::rect m2 $x [expr {$n0_gate - 0.23}] $x_nx [expr {$n0_gate + 0.13}]
    stage3::stack $x_vdd $n0_mid 0
    draw::via2 $x_vdd $n0_mid 1 2
    draw::via1 $x_vdd $pk_bottom
    draw::via2 $x_vdd $pk_bottom
    stage3::column $x_vdd $n0_mid $pk_bottom

    # ns, p2, v1 and nl. ns leaves the XM61/XM63 bar on a short metal3 jog.
    stage3::stack $x_ns $pk_mid
    stage3::stack $x_ns2 $n2_mid
    draw::rect m3 $x_ns2 [expr {$n2_mid - 0.2}] $x_ns [expr {$n2_mid + 0.2}]
    stage3::column $x_ns $n2_mid $pk_mid
    stage3::gate_via $x_p2 $pk_gate
    draw::via2 $x_p2 $n1_line
    stage3::column $x_p2 $n1_line [expr {$pk_gate - 0.05}]
    stage3::stack $x_v1 $pk_mid
    draw::rect m3 [expr {$x_v1_pad - 0.2}] [expr {$pk_mid - 0.2}] [expr {$x_v1 + 0.2}] [expr {$pk_mid + 0.2}]
    stage3::column $x_v1_pad 0.6 $pk_mid
    stage3::gate_via $x_nl $pk_gate
    stage3::column $x_nl 0.6 [expr {$pk_gate - 0.05}]

    # v2 from the XM67 drain up to the gate stub of the lowest XM8 row
    set x [stage3::strip $n2 xm67 0]
    stage3::stack $x $n2_mid 0
    draw::rect m2 [expr {$x_v2 - 0.2}] [expr {$n2_mid - 0.2}] $x [expr {$n2_mid + 0.2}]
    draw::via2 $x_v2 $n2_mid
    draw::via2 $x_v2 [expr {$v2_foot - 0.05}]
    stage3::column $x_v2 $n2_mid [expr {$v2_foot - 0.05}]

    # vbn from the trunk to XM77 and XM61 on the first row's lower line, and
    # to the second row at XMD's gate bar, which XMQ's gate bar joins on
    # metal2 where it lies over XMB3's gate bar. XMD2's gate bar reaches XMB3's
    # on a metal2 loop under the heavy gate via of XMS.
    foreach {name f} {xm77 0 xm61 0} {
        stage3::stub [stage3::finger $n2 $name $f] [expr {$n2_gate - 0.1}] $n2_below
    }
    set x [stage3::finger $n2 xm61 0]
    draw::rect m2 [lindex $trunk_left 0] [expr {$n2_below - 0.2}] [expr {$x + 0.2}] [expr {$n2_below + 0.2}]
    set x [expr {[stage3::finger $n1 xmd 0] - 3.4}]
    stage3::gate_via $x $n1_gate 0
    draw::rect m2 [lindex $trunk_left 0] [expr {$n1_gate - 0.23}] [expr {$x + 0.35}] [expr {$n1_gate + 0.13}]
    lappend vbn_stubs $n2_below $n1_gate
    set x [expr {[stage3::finger $n2 xmq 0] - 0.9}]
    stage3::gate_via $x $n2_gate 0
    stage3::gate_via $x $n1_gate 0
    draw::rect m2 [expr {$x - 0.2}] $n2_gate [expr {$x + 0.2}] $n1_gate
    set y_loop [expr {$n1_gate - 0.66}]
    set x0 [expr {[stage3::finger $n1 xmd2 0] + 3.5}]
    set x1 [expr {[stage3::finger $n1 xmb3 0] - 7.5}]
    foreach x [list $x0 $x1] {
        stage3::gate_via $x $n1_gate 0
        draw::rect m2 [expr {$x - 0.35}] [expr {$y_loop - 0.15}] [expr {$x + 0.35}] $n1_gate
    }
    draw::rect m2 [expr {$x0 - 0.35}] [expr {$y_loop - 0.15}] [expr {$x1 + 0.35}] [expr {$y_loop + 0.15}]

    # heavy from the gate of XMS down to its pad between those of nl and vss.
    # The gate via stands left of the finger, clear of the ns via2 in the
    # first row, and the column crosses over in the gap above the control row.
    set x [stage3::finger $n1 xms 0]
    set x_heavy [expr {[stage3::strip $n1 xms 0] - 0.125}]
    draw::rect m1 $x_heavy [expr {$n1_gate - 0.115}] $x [expr {$n1_gate + 0.115}]
    stage3::gate_via $x_heavy $n1_gate
    set y_jog [expr {($c_top + $n2_bottom) / 2}]
    stage3::column $x_heavy $y_jog [expr {$n1_gate - 0.05}]
    draw::rect m3 [expr {$x_heavy_pad - 0.2}] [expr {$y_jog - 0.2}] [expr {$x_heavy + 0.2}] [expr {$y_jog + 0.2}]
    stage3::column $x_heavy_pad 0.6 $y_jog

    # gh on the gate level and nu on the lower line, down to their pads
    set x [stage3::finger $n2 xm63_xm69 0]
    stage3::gate_via $x $n2_gate 0
    draw::rect m2 $x [expr {$n2_gate - 0.23}] $x_gh [expr {$n2_gate + 0.13}]
    draw::via2 $x_gh [expr {$n2_gate - 0.05}]
    stage3::column $x_gh 0.6 [expr {$n2_gate - 0.05}]
    set x [stage3::finger $n2 xm63_xm69 1]
    stage3::stub $x [expr {$n2_gate - 0.1}] $n2_below
    stage3::line $n2_below [list $x $x_nu]
    draw::via2 $x_nu $n2_below
    stage3::column $x_nu 0.6 $n2_below

    # SUPPLIES OF THE KNEE ROWS
    # The p-tap rings reach vss through the reference's ring below. The control
    # row's n-tap ring reaches vdd on metal3 from the n-tap row's ring, across
    # the three p-tap rings.
    foreach x [list $nc_left $ring_right] {
        draw::rect m1 [expr {$x - 0.115}] $c_top [expr {$x + 0.115}] $n2_bottom
    }
    foreach y [list $c_top $pk_bottom] {
        draw::via1 $x_tie $y
        draw::via2 $x_tie $y
    }
    stage3::column $x_tie $c_top $pk_bottom

    # One well over the knee's pfets and the whole XM8 region
    draw::rect nwell [expr {$ring_left - 0.385}] [expr {$pk_bottom - 0.385}] \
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

    # The control row's ptap ring reaches vss through the top sink row.
    draw::rect m1 [expr {$nc_right - 0.115}] $n_top [expr {$nc_right + 0.115}] $c_base
    draw::rect m1 [expr {$nc_left - 0.115}] $n_top [expr {$nc_left + 0.115}] $c_base

    set y [expr {($v2_lo + $v2_hi)/2}]
    lappend pads v2 [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]]
    set y [expr {($out_lo + $out_hi)/2}]
    lappend pads out [list [expr {$ox0 - 0.1}] [expr {$y - 1.5}] [expr {$ox1 + 0.1}] [expr {$y + 1.5}]]
    set y [expr {[lindex $vbn_stubs 0] - 0.05}]
    lappend pads vbn [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]]
    foreach {name x} [list nl $x_nl gh $x_gh nu $x_nu v1 $x_v1_pad heavy $x_heavy_pad] {
        lappend pads $name [list [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.2]
    }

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
