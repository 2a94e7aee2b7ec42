source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

# HELPERS
namespace eval stage1 {}

# metal1 pad on li at (x, y) through one mcon
proc stage1::li_m1 {x y} {
    draw::mcon $x $y
    draw::pad m1 $x $y 0.115 0.145
}

# From metal1 at (x, y) up to metal3: a via1, a metal2 pad and a via2 of two cuts
# side by side
proc stage1::up {x y} {
    draw::via1 $x $y
    draw::via2 $x $y
}

# A vertical line ends flush with the via2 pads at its ends, which leaves no
# notch for the spacing rule.
proc stage1::vline {layer x y0 y1 {half 0.2}} {
    set end [expr {$layer eq "m3" ? 0.17 : 0.19}]
    draw::rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $end}] [expr {$x + $half}] [expr {max($y0, $y1) + $end}]
}

proc stage1::hline {layer y x0 x1 {half 0.2}} {
    draw::rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

# metal1 riser from y_from to a metal2 track at y, with its via1
proc stage1::pick {x y_from y} {
    draw::rect m1 [expr {$x - 0.115}] [expr {min($y_from, $y)}] [expr {$x + 0.115}] [expr {max($y_from, $y)}]
    draw::via1 $x $y
}

# metal1 bridge between the heads of resistor segments at x and x + 0.83 um
proc stage1::bridge {x res_y head} {
    draw::rect m1 [expr {$x - 0.125}] [expr {$res_y + [lindex $head 0]}] [expr {$x + 0.83 + 0.125}] [expr {$res_y + [lindex $head 1]}]
}

# Column of metal3 at x from y0 to y1, with a via2 onto the metal2 track at each
# y of drops
proc stage1::column {x y0 y1 drops} {
    vline m3 $x $y0 $y1
    foreach y $drops {draw::via2 $x $y}
}

proc draw_adfbamp_stage1 {} {
    draw::cell adfbamp_stage1
    draw::frame

    # FLOORPLAN
    # Two parts. The lower one sits under the core's vdd track, left of stage
    # 2: the nfet row of the tail, the turnaround and its capacitors over the
    # pads, the two bypass capacitors of the turnaround in an n-well, the
    # release row and the release diode. The upper one lies over the gain row:
    # the diodes and copies in one row, a channel of metal2 tracks, the input
    # pair left and the resistor array right. Metal3 columns join the parts
    # and cross the vdd track on metal2.
    set y_vdd 49.41               ;# the core's vdd track
    set slot_right 31.3

    # lower part
    set n_ring {1.0 0.6 30.6 11.7}
    set n_top 4.2                 ;# top edge of the nfet row's diffusion
    set n_bar [expr {$n_top + 0.275}]
    set cap_ring {0.5 12.9 31.3 30.9}
    set cap_strip 21.9
    set r_ring {0.4 32.2 32.34 39.2}
    set r_y0 33.0                 ;# release row diffusion, 5 um
    set diode_ring {1.0 40.2 5.0 44.2}
    set y_transit 47.3            ;# columns step from metal2 to metal3

    # upper part
    set m_ring {1.0 51.2 47.2 54.2}
    set m_y0 52.0                 ;# copy row diffusion, 1 um
    set channel_y0 55.0
    set channel_pitch 0.7
    set p_ring {1.03 62.8 55.07 91.6}
    set p_pitch 5.29              ;# l plus 0.29 um
    set p_x0 1.6
    set row_pitch 7.2
    set res_x 57.2                ;# resistor array, lower left corner
    set res_y 62.5

    # channel tracks of the upper part
    set nets {tail nb na v1 nt sa sb s81 s82 s83 s84}
    foreach net $nets {
        set track($net) [expr {$channel_y0 + [lsearch $nets $net] * $channel_pitch}]
    }
    # tracks of the nfet row's channel
    set n_nets {tail v1 nt s83 s84 s81 s82 vbn hb}
    foreach net $n_nets {
        set ntrack($net) [expr {5.3 + [lsearch $n_nets $net] * 0.7}]
    }
    # metal3 columns of the lower part
    set col [dict create tail 12.0 nb 13.1 v1 14.2 nt 15.3 s81 16.4 s82 17.5 s83 18.6 s84 19.7 \
        nl 8.0 vbn 24.84 hb 27.105]

    # INPUT PAIR
    # Four rows of eight 5/5 fingers between two dummies, in pairs of fingers
    # on one drain strip: A B B A, B A A B, B A A B and A B B A, where A is XM1
    # and B is XM2, so that both devices have their centroid at the middle of
    # the array. The dummies have gate, source and drain on tail. XM1 is
    # contacted at the bottom of each row, XM2 at the top.
    for {set k 0} {$k <= 10} {incr k} {
        set pc($k) [expr {$p_x0 + $k * $p_pitch}]
    }
    lassign $p_ring p_left p_bottom p_right p_top
    set patterns {{A B B A} {B A A B} {B A A B} {A B B A}}
    set device [dict create A XM1 B XM2]
    set drain [dict create A na B nb]
    set x_inp 2.2
    set x_inn 3.6
    set x_na 6.0
    set x_tail 7.2
    set x_nb 8.4
    set rows {}
    foreach pattern $patterns r {0 1 2 3} {
        set y [expr {$p_bottom + 3.6 + $r * $row_pitch}]
        lappend rows $y
        if {[lindex $pattern 0] eq "A"} {
            set groups [list D 0 1 A 1 2 B 3 4 A 7 2 D 9 1]
        } else {
            set groups [list D 0 1 B 1 2 A 3 4 B 7 2 D 9 1]
        }
        set n 0
        foreach {kind first nf} $groups {
            set contacts [expr {$kind eq "B" ? {topc 1 botc 0} : {topc 0 botc 1}}]
            set x [expr {($pc($first) + $pc([expr {$first + $nf}])) / 2.0}]
            draw::device_by_gate pair${r}_$n sky130_fd_pr__nfet_01v8 \
                [list w 5 l 5 nf $nf guard 0 {*}$contacts viagate 0] $x $y 1
            incr n
        }

        # strips: tail on the odd ones and the ends, drains on 2, 4, 6 and 8
        foreach k {0 1 3 5 7 9 10} {
            draw::via1 $pc($k) $y
        }
        foreach k {2 4 6 8} kind [concat $pattern] {
            set net [dict get $drain $kind]
            draw::via1 $pc($k) [expr {$net eq "na" ? $y + 1.4 : $y - 1.4}]
        }
        foreach dy {1.4 0 -1.4} {
            stage1::hline m2 [expr {$y + $dy}] [expr {$pc(0) - 0.1}] [expr {$pc(10) + 0.1}]
        }
        draw::via2 $x_na [expr {$y + 1.4}]
        draw::via2 $x_tail $y
        draw::via2 $x_nb [expr {$y - 1.4}]

        # gate bars: XM1 along the bottom, XM2 along the top
        set y_bottom [expr {$y - 2.775}]
        set y_top [expr {$y + 2.775}]
        set a_fingers [expr {[lindex $pattern 0] eq "A" ? {1 8} : {3 6}}]
        set b_fingers [expr {[lindex $pattern 0] eq "B" ? {1 8} : {3 6}}]
        lassign $a_fingers f0 f1
        draw::rect li [expr {$pc($f0) + 0.225}] [expr {$y_bottom - 0.085}] \
            [expr {$pc([expr {$f1 + 1}]) - 0.225}] [expr {$y_bottom + 0.085}]
        set x_via [expr {$pc($f0) + $p_pitch / 2.0}]
        stage1::li_m1 $x_via $y_bottom
        draw::via1 $x_via $y_bottom
        stage1::hline m2 $y_bottom $x_inp $x_via
        draw::via2 $x_inp $y_bottom
        lassign $b_fingers f0 f1
        draw::rect li [expr {$pc($f0) + 0.225}] [expr {$y_top - 0.085}] \
            [expr {$pc([expr {$f1 + 1}]) - 0.225}] [expr {$y_top + 0.085}]
        set x_via [expr {$pc($f0) + $p_pitch / 2.0}]
        stage1::li_m1 $x_via $y_top
        draw::via1 $x_via $y_top
        stage1::hline m2 $y_top $x_inn $x_via
        draw::via2 $x_inn $y_top

        # dummy gates down to the tail strips at the row ends
        draw::rect li [expr {$pc(0) - 0.085}] [expr {$y_bottom - 0.085}] [expr {$pc(0) + 0.5}] [expr {$y - 2.4}]
        draw::rect li [expr {$pc(10) - 0.5}] [expr {$y_bottom - 0.085}] [expr {$pc(10) + 0.085}] [expr {$y - 2.4}]

        # tap strip above every row but the last
        if {$r < 3} {
            draw::tap_strip ptap x [expr {$y + $row_pitch / 2.0}] $p_left $p_right {} both
        }
    }
    draw::kit subconn_guard_draw {*}$p_ring
    draw::strap_ring {*}$p_ring

    # inp and inn down the left side, with their pads at the ends
    set y_inp [expr {[lindex $rows 0] - 2.775}]
    set y_inn [expr {[lindex $rows 3] + 2.775}]
    stage1::vline m3 $x_inp $y_inp [expr {[lindex $rows 3] - 2.775}] 0.37
    stage1::vline m3 $x_inn [expr {[lindex $rows 0] + 2.775}] $y_inn 0.37
    stage1::hline m3 $y_inp 0.6 $x_inp 0.3
    stage1::hline m3 $y_inn 0.6 $x_inn 0.3

    # collectors down to the channel
    foreach net {na tail nb} x [list $x_na $x_tail $x_nb] dy {1.4 0 -1.4} {
        set y [expr {[lindex $rows 3] + $dy}]
        stage1::column $x $y $track($net) [list $track($net)]
    }

    # DIODES AND COPIES
    # One row of 1/2 lvt fingers, each device on a diffusion of its own: a
    # dummy, XM3 and XM4 as three fingers each, the copies XM81 and XM82, XM4
    # and XM3 again and a dummy. XM3 and XM4 share the row's middle as
    # centroid, and XM81 and XM82 stand on either side of it, a finger pitch
    # apart. Every strip and gate rises on metal1 to its track in the channel.
    lassign $m_ring m_left m_bottom m_right m_top
    set m_bar [expr {$m_y0 + 1.0 + 0.32}]
    set copies {
        DP1 1 {vdd vdd} vdd
        XM3A 3 {sa na sa na} na
        XM4A 3 {sb nb sb nb} nb
        XM81 1 {s81 v1} na
        XM82 1 {nt s82} nb
        XM4B 3 {nb sb nb sb} nb
        XM3B 3 {na sa na sa} na
        DP2 1 {vdd vdd} vdd
    }
    set x 1.8                     ;# left edge of the first diffusion
    set crossings {}
    foreach {name nf strips gate} $copies {
        set width [expr {$nf * 2.29 + 0.29}]
        draw::device_by_gate $name sky130_fd_pr__pfet_01v8_lvt \
            [list w 1 l 2 nf $nf guard 0 topc 1 botc 0 viagate 0] [expr {$x + $width / 2.0}] [expr {$m_y0 + 0.5}] 1
        set x_strip [expr {$x + 0.145}]
        foreach net $strips {
            if {$net eq "vdd"} {
                draw::rect m1 [expr {$x_strip - 0.115}] $m_bottom [expr {$x_strip + 0.115}] [expr {$m_y0 + 0.05}]
            } else {
                stage1::pick $x_strip [expr {$m_y0 + 0.95}] $track($net)
                lappend crossings [list [expr {$x_strip - 0.16}] [expr {$x_strip + 0.16}]]
            }
            set x_strip [expr {$x_strip + 2.29}]
        }
        # one gate bar a device, picked up over its first finger
        draw::rect li [expr {$x + 0.225}] [expr {$m_bar - 0.085}] [expr {$x + $width - 0.225}] [expr {$m_bar + 0.085}]
        set x_gate [expr {$x + 0.145 + 1.145}]
        stage1::li_m1 $x_gate $m_bar
        if {$gate eq "vdd"} {
            draw::rect m1 [expr {$x_gate - 0.115}] $m_bar [expr {$x_gate + 0.115}] $m_top
        } else {
            stage1::pick $x_gate $m_bar $track($gate)
            lappend crossings [list [expr {$x_gate - 0.16}] [expr {$x_gate + 0.16}]]
        }
        set x [expr {$x + $width + 0.8}]
    }
    draw::kit nwell_draw {*}$m_ring
    draw::strap_ring {*}$m_ring [dict create top $crossings]
    # vdd down to the core's track
    set x_vdd 40.0
    stage1::up $x_vdd $m_bottom
    stage1::vline m3 $x_vdd $y_vdd $m_bottom

    # RESISTOR ARRAY
    # One row of 33 um segments side by side, a dummy at each end on vss. From
    # the outside in, the halves of XR83, XR84, XR81 and XR82 are mirrored
    # about the middle, so each of these pairs has its centroid there, and XR3
    # and XR4 take the two middle segments. Each half runs in series through
    # metal1 bridges at alternate ends, and the halves of a chain are joined
    # on metal2 at the end where the first half leaves: over the top, or on a
    # track of the channel. The device end of every chain is at the bottom.
    # The segment counts follow the schematic.
    set chains {s83 vss 24 s84 vss 24 s81 vdd 6 s82 vdd 6}
    set p 1
    set halves {}
    foreach {net end count} $chains {
        set half [expr {$count / 2}]
        dict set halves $net [list $p [expr {$p + $half - 1}]]
        incr p $half
    }
    set p_sa $p
    set p_sb [expr {$p + 1}]
    set segments [expr {2 * $p + 2}]
    draw::device_at xres sky130_fd_pr__res_xhigh_po_0p35 $res_x $res_y \
        [list w 0.35 l 33 nx $segments guard 1]
    for {set p 0} {$p < $segments} {incr p} {
        set xr($p) [expr {$res_x + 1.005 + 0.83 * $p}]
    }
    set res_w [expr {2.01 + 0.83 * ($segments - 1)}]
    set res_h 38.82
    set ring_b [expr {$res_y + 0.265}]
    set ring_t [expr {$res_y + $res_h - 0.265}]
    set head(b) {0.86 2.965}
    set head(t) [list [expr {$res_h - 2.965}] [expr {$res_h - 0.86}]]
    set ring(b) $ring_b
    set ring(t) $ring_t
    set top_links 0
    set bottom_links {tail nb}     ;# channel tracks that end before the array
    set bottom_gaps {}
    set top_gaps {}
    set x_supply {}
    foreach {net end count} $chains {
        lassign [dict get $halves $net] p0 p1
        set half1 [list [expr {$segments - 1 - $p1}] [expr {$segments - 1 - $p0}]]
        set side b
        foreach half [list [list $p0 $p1] $half1] {
            lassign $half first last
            for {set p $first} {$p < $last} {incr p} {
                set side [expr {$side eq "b" ? "t" : "b"}]
                stage1::bridge $xr($p) $res_y $head($side)
            }
            set side [expr {$side eq "b" ? "t" : "b"}]
            if {$first == $p0} {set link_side $side}
        }
        set end_side $side

        # the link between the halves
        set ends [list $p1 [lindex $half1 0]]
        if {$link_side eq "t"} {
            set y_link [expr {$ring_t + 0.65 + $top_links * 0.7}]
            incr top_links
            foreach p $ends {
                stage1::pick $xr($p) [expr {$res_y + [lindex $head(t) 1] - 0.3}] $y_link
                lappend top_gaps [list [expr {$xr($p) - 0.16}] [expr {$xr($p) + 0.16}]]
            }
        } else {
            set y_link $track([lindex $bottom_links 0])
            set bottom_links [lrange $bottom_links 1 end]
            foreach p $ends {
                stage1::pick $xr($p) [expr {$res_y + [lindex $head(b) 0] + 0.3}] $y_link
                lappend bottom_gaps [list [expr {$xr($p) - 0.16}] [expr {$xr($p) + 0.16}]]
            }
        }
        stage1::hline m2 $y_link $xr([lindex $ends 0]) $xr([lindex $ends 1])

        # the device end at the first segment, the supply end at the last
        stage1::pick $xr($p0) [expr {$res_y + [lindex $head(b) 0] + 0.3}] $track($net)
        lappend bottom_gaps [list [expr {$xr($p0) - 0.16}] [expr {$xr($p0) + 0.16}]]
        set p [lindex $half1 1]
        set y_head [expr {$res_y + ([lindex $head($end_side) 0] + [lindex $head($end_side) 1]) / 2.0}]
        if {$end eq "vss"} {
            draw::rect m1 [expr {$xr($p) - 0.115}] [expr {min($y_head, $ring($end_side))}] \
                [expr {$xr($p) + 0.115}] [expr {max($y_head, $ring($end_side))}]
        } elseif {$end_side eq "b"} {
            lappend x_supply $xr($p)
            stage1::pick $xr($p) [expr {$res_y + [lindex $head(b) 0] + 0.3}] 51.0
            draw::via2 $xr($p) 51.0
            stage1::vline m3 $xr($p) $y_vdd 51.0
            lappend bottom_gaps [list [expr {$xr($p) - 0.16}] [expr {$xr($p) + 0.16}]]
        } else {
            error "$net ends on vdd at the top, where no vdd line is drawn"
        }
    }
    # XR3 and XR4: device ends down to the channel, vdd ends joined at the top
    foreach p [list $p_sa $p_sb] net {sa sb} {
        stage1::pick $xr($p) [expr {$res_y + [lindex $head(b) 0] + 0.3}] $track($net)
        lappend bottom_gaps [list [expr {$xr($p) - 0.16}] [expr {$xr($p) + 0.16}]]
    }
    stage1::bridge $xr($p_sa) $res_y $head(t)
    set x_top [expr {($xr($p_sa) + $xr($p_sb)) / 2.0}]
    set y_top_vdd [expr {$ring_t + 0.65 + $top_links * 0.7}]
    stage1::pick $x_top [expr {$res_y + [lindex $head(t) 1] - 0.3}] $y_top_vdd
    lappend top_gaps [list [expr {$x_top - 0.16}] [expr {$x_top + 0.16}]]
    draw::via2 $x_top $y_top_vdd
    draw::pad m2 $x_top $y_top_vdd 0.45 0.25
    stage1::vline m3 $x_top $y_top_vdd 50.8
    stage1::hline m3 50.8 $x_top [tcl::mathfunc::max {*}$x_supply] 0.2
    # dummies on vss at both ends
    foreach p [list 0 [expr {$segments - 1}]] {
        foreach side {b t} {
            set y [expr {$res_y + ([lindex $head($side) 0] + [lindex $head($side) 1]) / 2.0}]
            draw::rect m1 [expr {$xr($p) - 0.115}] [expr {min($y, $ring($side))}] \
                [expr {$xr($p) + 0.115}] [expr {max($y, $ring($side))}]
        }
    }
    set res_right [expr {$res_x + $res_w - 0.265}]
    draw::strap_ring [expr {$res_x + 0.265}] $ring_b $res_right $ring_t \
        [dict create bottom $bottom_gaps top $top_gaps]

    # CHANNEL
    # Each track spans its pins: the strips and gates of the copy row from
    # below, the resistor ends from above, the pair's collectors and the
    # columns down to the lower part.
    set span [dict create \
        tail [list $x_tail [dict get $col tail]] \
        nb [list $x_nb [dict get $col nb] 33.0] \
        na [list $x_na 43.0] \
        v1 [list [dict get $col v1] 23.6] \
        nt [list [dict get $col nt] 24.7] \
        sa [list 5.3 $xr($p_sa)] \
        sb [list 13.2 $xr($p_sb)] \
        s81 [list [dict get $col s81] $xr([lindex [dict get $halves s81] 0])] \
        s82 [list [dict get $col s82] $xr([lindex [dict get $halves s82] 0])] \
        s83 [list [dict get $col s83] $xr([lindex [dict get $halves s83] 0])] \
        s84 [list [dict get $col s84] $xr([lindex [dict get $halves s84] 0])]]
    dict for {net xs} $span {
        stage1::hline m2 $track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # columns from the channel to the lower part, on metal2 across the vdd track
    set y_step [expr {$m_top + 0.2}]
    foreach net {tail nb v1 nt s81 s82 s83 s84} {
        set x [dict get $col $net]
        stage1::vline m3 $x $y_step $track($net) 0.37
        draw::via2 $x $track($net)
        draw::via2 $x $y_step
        stage1::vline m2 $x $y_transit $y_step
        draw::via2 $x $y_transit
    }

    # RELEASE ROW
    # XM26, XM25 and XM26 again on one diffusion, twenty 5/1.25 fingers with
    # their sources on tail and one gate bar on vbn along the top.
    lassign $r_ring r_left r_bottom r_right r_top
    set r_pitch 1.54
    set r_x0 [expr {$r_left + 0.57}]
    for {set k 0} {$k <= 20} {incr k} {
        set rc($k) [expr {$r_x0 + $k * $r_pitch}]
    }
    set r_mid [expr {$r_y0 + 2.5}]
    foreach {name first nf} {XM26A 0 8 XM25 8 4 XM26B 12 8} {
        draw::device_by_gate $name sky130_fd_pr__nfet_01v8 \
            [list w 5 l 1.25 nf $nf guard 0 topc 1 botc 0 viagate 0] \
            [expr {($rc($first) + $rc([expr {$first + $nf}])) / 2.0}] $r_mid 1
    }
    set r_track [dict create nb [expr {$r_mid - 1.4}] tail $r_mid nl [expr {$r_mid + 1.4}]]
    for {set k 0} {$k <= 20} {incr k} {
        set net [expr {$k % 2 == 0 ? "tail" : ($k == 9 || $k == 11 ? "nb" : "nl")}]
        draw::via1 $rc($k) [dict get $r_track $net]
    }
    dict for {net y} $r_track {
        stage1::hline m2 $y [expr {$rc(0) - 0.1}] [expr {$rc(20) + 0.1}]
    }
    set r_bar [expr {$r_y0 + 5.0 + 0.275}]
    draw::rect li [expr {$rc(0) + 0.225}] [expr {$r_bar - 0.085}] [expr {$rc(20) - 0.225}] [expr {$r_bar + 0.085}]
    set x_vbn [dict get $col vbn]
    stage1::li_m1 $x_vbn $r_bar
    stage1::up $x_vbn $r_bar
    draw::kit subconn_guard_draw {*}$r_ring
    draw::strap_ring {*}$r_ring

    # RELEASE DIODE
    # XM27 in an n-tap ring of its own above the release row
    lassign $diode_ring d_left d_bottom d_right d_top
    set x27 3.0
    set y27 [expr {$d_bottom + 1.3}]
    draw::device_by_gate XM27 sky130_fd_pr__pfet_01v8 {w 1 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0} $x27 $y27 1
    set d27 [expr {$x27 + 0.645}]
    set s27 [expr {$x27 - 0.645}]
    set bar27 [expr {$y27 + 0.5 + 0.32}]
    draw::rect li [expr {$x27 - 0.42}] [expr {$bar27 - 0.085}] [expr {$d27 + 0.085}] [expr {$bar27 + 0.085}]
    draw::rect li [expr {$d27 - 0.085}] [expr {$y27 + 0.45}] [expr {$d27 + 0.085}] $bar27
    draw::rect m1 [expr {$s27 - 0.115}] $d_bottom [expr {$s27 + 0.115}] [expr {$y27 - 0.45}]
    draw::via1 $d27 $y27
    stage1::hline m2 $y27 $d27 [dict get $col nl]
    draw::via2 [dict get $col nl] $y27
    draw::kit nwell_draw {*}$diode_ring
    draw::strap_ring {*}$diode_ring
    set x_vdd27 4.2
    stage1::up $x_vdd27 $d_top
    stage1::vline m3 $x_vdd27 $d_top $y_vdd

    # TURNAROUND CAPACITORS
    # XC83 and XC84, each two 7/14 fingers with source and drain on vdd, one
    # over the other with a tap strip between them, gates contacted on top
    lassign $cap_ring c_left c_bottom c_right c_top
    set x_cap [expr {($c_left + $c_right) / 2.0}]
    set cap_rows [list XC83 [expr {$c_bottom + 0.8}] $c_bottom s83 XC84 [expr {$cap_strip + 0.8}] $cap_strip s84]
    foreach {name y0 tap net} $cap_rows {
        draw::device_by_gate $name sky130_fd_pr__pfet_01v8 {w 7 l 14 nf 2 guard 0 topc 1 botc 0 viagate 0} \
            $x_cap [expr {$y0 + 3.5}] 1
        set x0 [expr {$x_cap - 14.29}]
        foreach k {0 1 2} {
            set x [expr {$x0 + $k * 14.29}]
            draw::rect m1 [expr {$x - 0.115}] $tap [expr {$x + 0.115}] [expr {$y0 + 0.05}]
        }
        set bar [expr {$y0 + 7.0 + 0.32}]
        draw::rect li [expr {$x0 + 0.225}] [expr {$bar - 0.085}] [expr {$x0 + 28.58 - 0.225}] [expr {$bar + 0.085}]
        set x [dict get $col $net]
        stage1::li_m1 $x $bar
        stage1::up $x $bar
    }
    draw::kit nwell_draw {*}$cap_ring
    draw::tap_strip ntap x $cap_strip $c_left $c_right {} both
    draw::strap_ring {*}$cap_ring
    set x_vdd_cap 29.0
    stage1::up $x_vdd_cap $c_top
    stage1::vline m3 $x_vdd_cap $c_top $y_vdd

    # NFET ROW
    # XM5, XM31, XM32, XC81, XM83, XM84 and XC82 with their top edges on one
    # line and every gate contacted on top; metal1 rises from strips and gates
    # to the tracks above
    lassign $n_ring n_left n_bottom n_right n_ring_top
    set n_devices {
        XM5 3.2 2.25 2 {vss tail} nfet_01v8
        XM31 6.6 2.75 2 {vss seg} nfet_01v8
        XM32 9.2 1 0.5 {seg tail} nfet_01v8
        XC81 11.8 1.5 1.5 {vss vss} nfet_01v8
        XM83 15.5 3 3 {s83 nt} nfet_01v8_lvt
        XM84 20.0 3 3 {s84 v1} nfet_01v8_lvt
        XC82 23.7 1.5 1.5 {vss vss} nfet_01v8
    }
    foreach {name x w l strips kind} $n_devices {
        draw::device_by_gate $name sky130_fd_pr__$kind \
            [list w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0] $x [expr {$n_top - $w / 2.0}] 1
        set half [expr {$l / 2.0 + 0.145}]
        set bars($name) [list [expr {$x - $l / 2.0 + 0.08}] [expr {$x + $l / 2.0 - 0.08}]]
        foreach net $strips xs [list [expr {$x - $half}] [expr {$x + $half}]] {
            set strip($name,$net) $xs
            if {$net eq "vss"} {
                draw::rect m1 [expr {$xs - 0.115}] $n_bottom [expr {$xs + 0.115}] [expr {$n_top - $w + 0.05}]
            } elseif {[info exists ntrack($net)]} {
                stage1::pick $xs [expr {$n_top - 0.05}] $ntrack($net)
            }
        }
    }
    # gate bars: vbn on XM5 and XM31, nt on XM83 and XM84 with the XM83 drain
    foreach {first last} {XM5 XM31 XM32 XM32 XC81 XC81 XM83 XM84 XC82 XC82} {
        draw::rect li [lindex $bars($first) 0] [expr {$n_bar - 0.085}] [lindex $bars($last) 1] [expr {$n_bar + 0.085}]
    }
    set x $strip(XM83,nt)
    draw::rect li [expr {$x - 0.085}] [expr {$n_top - 0.05}] [expr {$x + 0.085}] $n_bar
    foreach {x net} [list 3.2 vbn 11.8 s81 20.0 nt 23.7 s82] {
        stage1::li_m1 $x $n_bar
        stage1::pick $x $n_bar $ntrack($net)
    }
    # hb taken off the short XM32 gate on li, clear of its strips
    set x_hb 8.3
    draw::rect li 9.115 $n_bar 9.285 4.985
    draw::rect li $x_hb 4.815 9.285 4.985
    draw::rect li [expr {$x_hb - 0.085}] 4.815 [expr {$x_hb + 0.085}] 4.985
    stage1::li_m1 $x_hb 4.9
    stage1::pick $x_hb 4.9 $ntrack(hb)
    # seg across the gap between XM31 and XM32
    draw::rect m1 [expr {$strip(XM31,seg) - 0.115}] 3.2 [expr {$strip(XM32,seg) + 0.115}] 3.6

    set nspan [dict create \
        tail [list $strip(XM5,tail) [dict get $col tail]] \
        v1 [list [dict get $col v1] 30.2] \
        nt [list [dict get $col nt] 20.0] \
        s83 [list $strip(XM83,s83) [dict get $col s83]] \
        s84 [list $strip(XM84,s84) [dict get $col s84]] \
        s81 [list 11.8 [dict get $col s81]] \
        s82 [list [dict get $col s82] 23.7] \
        vbn [list 3.2 [dict get $col vbn]] \
        hb [list $x_hb [dict get $col hb]]]
    dict for {net xs} $nspan {
        stage1::hline m2 $ntrack($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    draw::kit subconn_guard_draw {*}$n_ring
    draw::strap_ring {*}$n_ring

    # COLUMNS OF THE LOWER PART
    stage1::column [dict get $col tail] $ntrack(tail) $y_transit [list $ntrack(tail) [dict get $r_track tail]]
    stage1::column [dict get $col nb] [dict get $r_track nb] $y_transit [list [dict get $r_track nb]]
    foreach net {v1 nt s81 s82} {
        stage1::column [dict get $col $net] $ntrack($net) $y_transit [list $ntrack($net)]
    }
    stage1::column [dict get $col s83] $ntrack(s83) $y_transit [list $ntrack(s83)]
    stage1::column [dict get $col s84] $ntrack(s84) $y_transit [list $ntrack(s84)]
    stage1::column [dict get $col nl] 0.6 $y27 [list [dict get $r_track nl]]
    stage1::column $x_vbn 0.6 $r_bar [list $ntrack(vbn)]
    stage1::column [dict get $col hb] 0.6 $ntrack(hb) [list $ntrack(hb)]

    # SUPPLIES
    set x_vss 3.0
    draw::via1 $x_vss $n_bottom 2

    # The release ring, the pair's ring and through it the resistor's ring are
    # tied on metal to the nfet ring, so that every p-tap is on vss in metal
    # as well as through the substrate.
    set x_vss_col 22.0
    set y_pair_ring [lindex $p_ring 1]
    foreach y [list $n_ring_top $r_bottom $y_pair_ring] {
        stage1::up $x_vss_col $y
    }
    stage1::vline m3 $x_vss_col $n_ring_top $y_transit
    draw::via2 $x_vss_col $y_transit
    stage1::vline m2 $x_vss_col $y_transit $y_step
    draw::via2 $x_vss_col $y_step
    stage1::vline m3 $x_vss_col $y_step $y_pair_ring
    set y_tie [lindex $rows 2]
    draw::rect m1 [expr {$p_right - 0.1}] [expr {$y_tie - 0.2}] [expr {$res_x + 0.365}] [expr {$y_tie + 0.2}]

    # PORT PADS
    # na, nb, nt, tail and the resistor nodes stay unlabelled, so that a
    # flattened parent cannot join them by name to a net of another block.
    set pads [list \
        vss [expr {$x_vss - 0.6}] 0 [expr {$x_vss + 0.6}] 1.2 \
        inp 0 [expr {$y_inp - 0.6}] 1.2 [expr {$y_inp + 0.6}] \
        inn 0 [expr {$y_inn - 0.6}] 1.2 [expr {$y_inn + 0.6}] \
        v1 [expr {30.2 - 0.6}] [expr {$ntrack(v1) - 0.6}] [expr {30.2 + 0.6}] [expr {$ntrack(v1) + 0.6}] \
        vbn [expr {$x_vbn - 0.6}] 0 [expr {$x_vbn + 0.6}] 1.2 \
        hb [expr {[dict get $col hb] - 0.6}] 0 [expr {[dict get $col hb] + 0.6}] 1.2 \
        nl [expr {[dict get $col nl] - 0.6}] 0 [expr {[dict get $col nl] + 0.6}] 1.2]
    set ::adfbamp_stage1_pads [dict create]
    foreach {name px0 py0 px1 py1} $pads {
        draw::port_pad $name $px0 $py0 $px1 $py1 [expr {$name eq "vss" ? {2 2} : {2 1}}]
        dict set ::adfbamp_stage1_pads $name [list [expr {($px0 + $px1) / 2.0}] [expr {($py0 + $py1) / 2.0}]]
    }
    draw::area [expr {$x_vdd_cap - 0.3}] [expr {$y_vdd - 0.3}] [expr {$x_vdd_cap + 0.3}] [expr {$y_vdd + 0.3}]
    label vdd c metal3
    port make
    dict set ::adfbamp_stage1_pads vdd [list $x_vdd_cap $y_vdd]

    select clear
    box values 0 0 0 0
}
