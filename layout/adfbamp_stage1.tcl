source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

# HELPERS
namespace eval stage1 {
    variable schematic [file join [file dirname [file normalize [info script]]] .. cells adfbamp_stage1.spice]
}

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
    # 2: the nfet row of the tail and the turnaround, the two bypass
    # capacitors of the turnaround in an n-well and the release diode. The
    # upper one lies over the gain row: the diodes and copies in one row, a
    # channel of metal2 tracks, the input pair with the release devices at the
    # right end of its rows, and the resistor array in two rows over them.
    # Metal3 columns join the parts and cross the vdd track on metal2.
    set y_vdd 49.41               ;# the core's vdd track
    set slot_right 31.3

    # lower part
    set n_ring {1.0 0.6 30.6 11.7}
    set n_top 4.5                 ;# top edge of the nfet row's diffusion
    set n_bar [expr {$n_top + 0.275}]
    set cap_ring {0.5 12.9 31.3 30.9}
    set cap_strip 21.9
    set diode_ring {1.0 40.2 5.0 44.2}
    set y_transit 47.3            ;# columns step from metal2 to metal3

    # upper part
    set m_y0 52.0                 ;# copy row diffusion, 2 um
    set m_w 2
    set m_l 4
    set channel_y0 56.0
    set channel_pitch 0.7
    set p_pitch 2.79              ;# pair finger pitch, l plus 0.29 um
    set r_pitch 1.54              ;# release finger pitch
    set p_x0 1.6
    set row_pitch 7.2
    set res_x 1.0                 ;# resistor array, left edge of both rows
    set res_h 62.57
    set res_n 105                 ;# segments a row, dummies included

    # channel tracks of the upper part
    set nets {tail nb na v1 nt sa sb s81 s82 s83 s84 nl vbn}
    foreach net $nets {
        set track($net) [expr {$channel_y0 + [lsearch $nets $net] * $channel_pitch}]
        set pins($net) {}
    }
    set channel_top [expr {$channel_y0 + ([llength $nets] - 1) * $channel_pitch}]
    set p_ring [list 1.03 [expr {$channel_top + 0.9}]]
    # tracks of the nfet row's channel
    set n_nets {tail v1 nt s83 s84 vbn hb}
    foreach net $n_nets {
        set ntrack($net) [expr {5.6 + [lsearch $n_nets $net] * 0.7}]
    }
    # metal3 columns of the lower part
    set col [dict create tail 12.0 nl 13.1 v1 14.2 nt 15.3 s83 18.6 s84 19.7 vbn 24.84 hb 27.105]

    # INPUT PAIR AND RELEASE
    # Four rows of sixteen 5/2.5 fingers between two dummies, in pairs of
    # fingers on one drain strip: A B B A A B B A in the outer rows and
    # B A A B B A A B in the inner ones, where A is XM1 and B is XM2, so that
    # both devices have their centroid at the middle of the pair. The dummies
    # have gate, source and drain on tail. XM1 is contacted at the bottom of
    # each row, XM2 at the top. The right dummy shares its outer tail strip
    # with the release devices, eight 5/1.25 fingers of XM26, four of XM25 and
    # eight of XM26 again in every row, gates on vbn along the top. XM26 is
    # drawn as 64 fingers of 5 um, because a 10 um finger would leave its
    # middle more than 5 um from the nearest tap.
    set p_left [lindex $p_ring 0]
    set p_bottom [lindex $p_ring 1]
    for {set k 0} {$k <= 18} {incr k} {
        set pc($k) [expr {$p_x0 + $k * $p_pitch}]
    }
    for {set k 0} {$k <= 20} {incr k} {
        set rc($k) [expr {$pc(18) + $k * $r_pitch}]
    }
    set p_right [expr {$rc(20) + 0.57}]
    set p_top [expr {$p_bottom + 4 * $row_pitch}]
    set p_ring [list $p_left $p_bottom $p_right $p_top]
    set x_rvbn [expr {$rc(20) + 1.3}]
    set x_rnl [expr {$rc(20) + 2.5}]
    set outer {A B B A A B B A}
    set inner {B A A B B A A B}
    set patterns [list $outer $inner $inner $outer]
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

        # fingers: the dummies, then runs of one letter merged on shared strips
        set groups [list D 0 1]
        set first 1
        set run [lindex $pattern 0]
        set nf 0
        foreach letter $pattern {
            if {$letter ne $run} {
                lappend groups $run $first $nf
                incr first $nf
                set run $letter
                set nf 0
            }
            incr nf 2
        }
        lappend groups $run $first $nf D 17 1
        set n 0
        set fingers [dict create A {} B {}]
        foreach {kind first nf} $groups {
            set contacts [expr {$kind eq "B" ? {topc 1 botc 0} : {topc 0 botc 1}}]
            set x [expr {($pc($first) + $pc([expr {$first + $nf}])) / 2.0}]
            draw::device_by_gate pair${r}_$n sky130_fd_pr__nfet_01v8 \
                [list w 5 l 2.5 nf $nf guard 0 {*}$contacts viagate 0] $x $y 1
            if {$kind ne "D"} {
                dict lappend fingers $kind $first [expr {$first + $nf - 1}]
            }
            incr n
        }
        foreach {name first nf} {XM26A 0 8 XM25 8 4 XM26B 12 8} {
            draw::device_by_gate release${r}_$name sky130_fd_pr__nfet_01v8 \
                [list w 5 l 1.25 nf $nf guard 0 topc 1 botc 0 viagate 0] \
                [expr {($rc($first) + $rc([expr {$first + $nf}])) / 2.0}] $y 1
        }

        # strips: tail on the odd ones and the ends, drains on the even ones
        foreach k {0 1 3 5 7 9 11 13 15 17 18} {
            draw::via1 $pc($k) $y
        }
        foreach k {2 4 6 8 10 12 14 16} kind $pattern {
            set net [dict get $drain $kind]
            draw::via1 $pc($k) [expr {$net eq "na" ? $y + 1.4 : $y - 1.4}]
        }
        for {set k 2} {$k <= 20} {incr k 2} {
            draw::via1 $rc($k) $y
        }
        foreach k {1 3 5 7 13 15 17 19} {
            draw::via1 $rc($k) [expr {$y + 1.4}]
        }
        foreach k {9 11} {
            draw::via1 $rc($k) [expr {$y - 1.4}]
        }
        stage1::hline m2 [expr {$y + 1.4}] [expr {$pc(0) - 0.1}] [expr {$pc(16) + 0.1}]
        stage1::hline m2 [expr {$y + 1.4}] [expr {$rc(1) - 0.1}] $x_rnl
        stage1::hline m2 $y [expr {$pc(0) - 0.1}] [expr {$rc(20) + 0.1}]
        stage1::hline m2 [expr {$y - 1.4}] [expr {$pc(0) - 0.1}] [expr {$rc(20) + 0.1}]
        draw::via2 $x_na [expr {$y + 1.4}]
        draw::via2 $x_tail $y
        draw::via2 $x_nb [expr {$y - 1.4}]
        draw::via2 $x_rnl [expr {$y + 1.4}]

        # gate bars: XM1 along the bottom, XM2 and the release devices along the top
        set y_bottom [expr {$y - 2.775}]
        set y_top [expr {$y + 2.775}]
        foreach kind {A B} y_bar [list $y_bottom $y_top] x_pin [list $x_inp $x_inn] {
            set runs [dict get $fingers $kind]
            set f0 [lindex $runs 0]
            set f1 [lindex $runs end]
            draw::rect li [expr {$pc($f0) + 0.225}] [expr {$y_bar - 0.085}] \
                [expr {$pc([expr {$f1 + 1}]) - 0.225}] [expr {$y_bar + 0.085}]
            set x_via [expr {$pc($f0) + $p_pitch / 2.0}]
            stage1::li_m1 $x_via $y_bar
            draw::via1 $x_via $y_bar
            stage1::hline m2 $y_bar $x_pin $x_via
            draw::via2 $x_pin $y_bar
        }
        draw::rect li [expr {$rc(0) + 0.225}] [expr {$y_top - 0.085}] [expr {$rc(20) - 0.225}] [expr {$y_top + 0.085}]
        set x_via [expr {$rc(0) + $r_pitch / 2.0}]
        stage1::li_m1 $x_via $y_top
        draw::via1 $x_via $y_top
        stage1::hline m2 $y_top $x_via $x_rvbn
        draw::via2 $x_rvbn $y_top

        # dummy gates down to the tail strips at the pair's ends
        draw::rect li [expr {$pc(0) - 0.085}] [expr {$y_bottom - 0.085}] [expr {$pc(0) + 0.5}] [expr {$y - 2.4}]
        draw::rect li [expr {$pc(18) - 0.5}] [expr {$y_bottom - 0.085}] [expr {$pc(18) + 0.085}] [expr {$y - 2.4}]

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
    set y3 [lindex $rows 3]
    foreach net {na tail nb nl vbn} x [list $x_na $x_tail $x_nb $x_rnl $x_rvbn] dy {1.4 0 -1.4 1.4 2.775} {
        stage1::column $x [expr {$y3 + $dy}] $track($net) [list $track($net)]
        lappend pins($net) $x
    }

    # DIODES AND COPIES
    # One row of 2/4 lvt fingers, each device on a diffusion of its own: a
    # dummy, XM3 and XM4 as four fingers each, the copies XM81 and XM82, XM4
    # and XM3 again and a dummy. XM3 and XM4 share the row's middle as
    # centroid, and XM81 and XM82 stand on either side of it, 5.38 um apart.
    # Every strip and gate rises on metal1 to its track in the channel.
    set m_pitch [expr {$m_l + 0.29}]
    set m_bar [expr {$m_y0 + $m_w + 0.32}]
    set m_bottom 51.2
    set m_top [expr {$m_y0 + $m_w + 1.2}]
    set copies {
        DP1 1 {vdd vdd} vdd
        XM3A 4 {sa na sa na sa} na
        XM4A 4 {sb nb sb nb sb} nb
        XM81 1 {s81 v1} na
        XM82 1 {nt s82} nb
        XM4B 4 {sb nb sb nb sb} nb
        XM3B 4 {sa na sa na sa} na
        DP2 1 {vdd vdd} vdd
    }
    set x 1.8                     ;# left edge of the first diffusion
    set crossings {}
    foreach {name nf strips gate} $copies {
        set width [expr {$nf * $m_pitch + 0.29}]
        draw::device_by_gate $name sky130_fd_pr__pfet_01v8_lvt \
            [list w $m_w l $m_l nf $nf guard 0 topc 1 botc 0 viagate 0] \
            [expr {$x + $width / 2.0}] [expr {$m_y0 + $m_w / 2.0}] 1
        set x_strip [expr {$x + 0.145}]
        foreach net $strips {
            if {$net eq "vdd"} {
                draw::rect m1 [expr {$x_strip - 0.115}] $m_bottom [expr {$x_strip + 0.115}] [expr {$m_y0 + 0.05}]
            } else {
                stage1::pick $x_strip [expr {$m_y0 + $m_w - 0.05}] $track($net)
                lappend pins($net) $x_strip
                lappend crossings [list [expr {$x_strip - 0.16}] [expr {$x_strip + 0.16}]]
            }
            set x_strip [expr {$x_strip + $m_pitch}]
        }
        # one gate bar a device, picked up over its first finger
        draw::rect li [expr {$x + 0.225}] [expr {$m_bar - 0.085}] [expr {$x + $width - 0.225}] [expr {$m_bar + 0.085}]
        set x_gate [expr {$x + 0.145 + $m_pitch / 2.0}]
        stage1::li_m1 $x_gate $m_bar
        if {$gate eq "vdd"} {
            draw::rect m1 [expr {$x_gate - 0.115}] $m_bar [expr {$x_gate + 0.115}] $m_top
        } else {
            stage1::pick $x_gate $m_bar $track($gate)
            lappend pins($gate) $x_gate
            lappend crossings [list [expr {$x_gate - 0.16}] [expr {$x_gate + 0.16}]]
        }
        set x [expr {$x + $width + 0.8}]
    }
    set m_ring [list 1.0 $m_bottom [expr {$x}] $m_top]
    draw::kit nwell_draw {*}$m_ring
    draw::strap_ring {*}$m_ring [dict create top $crossings]
    # vdd down to the core's track
    set x_vdd 40.0
    stage1::up $x_vdd $m_bottom
    stage1::vline m3 $x_vdd $y_vdd $m_bottom

    # RESISTOR ARRAY
    # Two rows of 105 segments of 56.75 um. Row B, the lower, holds the mirror
    # image of row A, so every chain has as many segments in one row as in the
    # other at mirrored places, and its centroid at the middle of the array.
    # Row A holds, from the left, a dummy, halves of XR83, XR81 and XR3, a
    # dummy in the middle, halves of XR4, XR82 and XR84 and a dummy. XR84's
    # odd segment takes row B's middle, which puts its centroid 1/134 of the
    # row pitch below the others'. Each pair sits cross-coupled about the
    # middle. A chain starts in row B at its device end, runs in
    # series through metal1 bridges at alternate ends, and reaches row A
    # through a metal2 track between the rows. Device ends drop on metal3
    # columns to the channel, vdd ends meet on the top track between the rows,
    # and vss ends and dummies are tied to the rings. The segment counts
    # follow the schematic.
    set res_yB [expr {$p_top + 1.5}]
    set ring_B_top [expr {$res_yB + $res_h - 0.265}]
    set y_de [expr {$ring_B_top + 0.65}]
    set gap_nets {t3 t4 t81 t82 t83 t84 vdd}
    foreach net $gap_nets {
        set gtrack($net) [expr {$y_de + (1 + [lsearch $gap_nets $net]) * 0.7}]
    }
    set res_yA [expr {$gtrack(vdd) + 0.65 - 0.265}]
    set y_low [expr {$res_yB + 0.265 - 0.65}]
    set res_y(A) $res_yA
    set res_y(B) $res_yB
    set half [expr {($res_n - 1) / 2}]

    # segments a chain in row A, from the schematic
    set counts [dict create]
    set fp [open $stage1::schematic]
    foreach line [split [read $fp] \n] {
        if {[regexp {^XR(\d+)_\d+ } $line -> chain]} {
            dict incr counts $chain
        }
    }
    close $fp
    set a83 [expr {[dict get $counts 83] / 2}]
    set a81 [expr {[dict get $counts 81] / 2}]
    set a3 [expr {[dict get $counts 3] / 2}]
    if {$a83 + $a81 + $a3 != $half - 1 || [dict get $counts 84] != [dict get $counts 83] + 1
            || [dict get $counts 82] != [dict get $counts 81] || [dict get $counts 4] != [dict get $counts 3]
            || [dict get $counts 83] % 2 || [dict get $counts 81] % 2 || [dict get $counts 3] % 2} {
        error "the resistor chains [dict get $counts] do not fill two rows of $res_n"
    }
    # runs of each chain in row A, left to right, and their mirrors in row B
    set p83 [list 1 $a83]
    set p81 [list [expr {$a83 + 1}] [expr {$a83 + $a81}]]
    set p3 [list [expr {$a83 + $a81 + 1}] [expr {$half - 1}]]
    proc ::stage1::mirror {run n} {
        list [expr {$n - 1 - [lindex $run 1]}] [expr {$n - 1 - [lindex $run 0]}]
    }
    set p4 [stage1::mirror $p3 $res_n]
    set p82 [stage1::mirror $p81 $res_n]
    set p84 [stage1::mirror $p83 $res_n]
    # Each chain: its device end, its supply end, and its runs as row, first
    # and last segment in order and the head the run is entered at. A link to
    # the next run lies on the given track.
    set chains [list \
        s83 vss [list B [lindex [stage1::mirror $p83 $res_n] 1] [lindex [stage1::mirror $p83 $res_n] 0] b t83 \
                      A [lindex $p83 1] [lindex $p83 0] b {}] \
        s84 vss [list B [lindex [stage1::mirror $p84 $res_n] 0] [lindex [stage1::mirror $p84 $res_n] 1] t low \
                      B $half $half b t84 \
                      A [lindex $p84 0] [lindex $p84 1] b {}] \
        s81 vdd [list B [lindex [stage1::mirror $p81 $res_n] 1] [lindex [stage1::mirror $p81 $res_n] 0] t t81 \
                      A [lindex $p81 0] [lindex $p81 1] b {}] \
        s82 vdd [list B [lindex [stage1::mirror $p82 $res_n] 0] [lindex [stage1::mirror $p82 $res_n] 1] t t82 \
                      A [lindex $p82 1] [lindex $p82 0] b {}] \
        sa vdd [list B [lindex [stage1::mirror $p3 $res_n] 1] [lindex [stage1::mirror $p3 $res_n] 0] t t3 \
                     A [lindex $p3 0] [lindex $p3 1] b {}] \
        sb vdd [list B [lindex [stage1::mirror $p4 $res_n] 0] [lindex [stage1::mirror $p4 $res_n] 1] t t4 \
                     A [lindex $p4 1] [lindex $p4 0] b {}]]

    foreach row {A B} {
        draw::device_at res$row sky130_fd_pr__res_high_po_0p35 $res_x $res_y($row) \
            [list w 0.35 l 56.75 nx $res_n guard 1]
        set ring($row,b) [expr {$res_y($row) + 0.265}]
        set ring($row,t) [expr {$res_y($row) + $res_h - 0.265}]
        set gaps($row,b) {}
        set gaps($row,t) {}
    }
    for {set p 0} {$p < $res_n} {incr p} {
        set xr($p) [expr {$res_x + 1.005 + 0.83 * $p}]
    }
    set res_w [expr {2.01 + 0.83 * ($res_n - 1)}]
    set head(b) {0.86 2.965}
    set head(t) [list [expr {$res_h - 2.965}] [expr {$res_h - 0.86}]]

    # metal1 from the head of segment p in row to a metal2 track at y
    proc ::stage1::head_pick {row p side y} {
        upvar 1 xr xr res_y res_y head head gaps gaps
        if {$side eq "b"} {
            set from [expr {$res_y($row) + [lindex $head(b) 0] + 0.3}]
        } else {
            set from [expr {$res_y($row) + [lindex $head(t) 1] - 0.3}]
        }
        stage1::pick $xr($p) $from $y
        lappend gaps($row,$side) [list [expr {$xr($p) - 0.16}] [expr {$xr($p) + 0.16}]]
    }
    # metal1 from the head of segment p in row to the ring side beside it
    proc ::stage1::head_tie {row p side} {
        upvar 1 xr xr res_y res_y head head ring ring
        set y [expr {$res_y($row) + ([lindex $head($side) 0] + [lindex $head($side) 1]) / 2.0}]
        draw::rect m1 [expr {$xr($p) - 0.115}] [expr {min($y, $ring($row,$side))}] \
            [expr {$xr($p) + 0.115}] [expr {max($y, $ring($row,$side))}]
    }

    set link_ends {}
    set vdd_ends {}
    set device_end {}
    foreach {net supply runs} $chains {
        set previous {}
        foreach {row first last side link} $runs {
            set step [expr {$last >= $first ? 1 : -1}]
            if {$previous eq ""} {
                # device end
                if {$side eq "b"} {
                    stage1::head_pick $row $first b $y_low
                    set y_end $y_low
                } else {
                    stage1::head_pick $row $first t $y_de
                    set y_end $y_de
                }
                dict set device_end $net [list $xr($first) $y_end]
            } else {
                stage1::head_pick $row $first $side $previous
                dict lappend link_ends $previous $xr($first)
            }
            for {set p $first} {$p != $last} {incr p $step} {
                set side [expr {$side eq "b" ? "t" : "b"}]
                stage1::bridge [expr {min($xr($p), $xr([expr {$p + $step}]))}] $res_y($row) $head($side)
            }
            set side [expr {$side eq "b" ? "t" : "b"}]
            if {$link ne ""} {
                set y_link [expr {$link eq "low" ? $y_low : $gtrack($link)}]
                stage1::head_pick $row $last $side $y_link
                dict lappend link_ends $y_link $xr($last)
                set previous $y_link
            }
        }
        # supply end
        if {$supply eq "vss"} {
            stage1::head_tie $row $last $side
        } else {
            if {$row ne "A" || $side ne "b"} {
                error "$net reaches vdd at $row $last $side, away from the vdd track"
            }
            stage1::head_pick A $last b $gtrack(vdd)
            lappend vdd_ends $xr($last)
        }
    }
    dict for {y xs} $link_ends {
        stage1::hline m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    stage1::hline m2 $gtrack(vdd) [tcl::mathfunc::min {*}$vdd_ends] [tcl::mathfunc::max {*}$vdd_ends]

    # dummies on vss at both ends of each row and in row A's middle
    foreach {row p} [list A 0 A [expr {$res_n - 1}] A $half B 0 B [expr {$res_n - 1}]] {
        foreach side {b t} {
            stage1::head_tie $row $p $side
        }
    }
    foreach row {A B} {
        draw::strap_ring [expr {$res_x + 0.265}] $ring($row,b) [expr {$res_x + $res_w - 0.265}] $ring($row,t) \
            [dict create bottom $gaps($row,b) top $gaps($row,t)]
    }
    # rings tied to each other and to the pair's ring on metal1 at both sides
    foreach x [list [expr {$res_x + 0.265}] [expr {$res_x + $res_w - 0.265}]] {
        draw::rect m1 [expr {$x - 0.115}] $ring(B,t) [expr {$x + 0.115}] $ring(A,b)
    }
    set x_tie [expr {$res_x + 0.265}]
    draw::rect m1 [expr {$x_tie - 0.115}] $p_top [expr {$x_tie + 0.115}] $ring(B,b)
    set x_tie [expr {$p_right - 0.5}]
    draw::rect m1 [expr {$x_tie - 0.115}] $p_top [expr {$x_tie + 0.115}] $ring(B,b)

    # device ends down to the channel. s84's end is moved right on metal2,
    # clear of the pair's inp and inn columns.
    set x_s84 10.0
    dict for {net at} $device_end {
        lassign $at x y
        if {$net eq "s84"} {
            stage1::hline m2 $y $x $x_s84
            set x $x_s84
        }
        draw::via2 $x $y
        stage1::vline m3 $x $y $track($net)
        draw::via2 $x $track($net)
        lappend pins($net) $x
    }

    # vdd from the middle of its track down to the core's vdd track
    set x_vdd_res $xr($half)
    draw::via2 $x_vdd_res $gtrack(vdd)
    stage1::vline m3 $x_vdd_res $y_vdd $gtrack(vdd)

    # CHANNEL
    # Each track spans its pins: the strips and gates of the copy row from
    # below, the pair's and release devices' collectors, the resistor ends
    # from above and the columns down to the lower part.
    foreach net {tail v1 nt s83 s84 nl vbn} {
        lappend pins($net) [dict get $col $net]
    }
    foreach net $nets {
        stage1::hline m2 $track($net) [tcl::mathfunc::min {*}$pins($net)] [tcl::mathfunc::max {*}$pins($net)]
    }

    # columns from the channel to the lower part, on metal2 across the vdd track
    set y_step [expr {$m_top + 0.2}]
    foreach net {tail v1 nt s83 s84 nl vbn} {
        set x [dict get $col $net]
        stage1::vline m3 $x $y_step $track($net) 0.37
        draw::via2 $x $track($net)
        draw::via2 $x $y_step
        stage1::vline m2 $x $y_transit $y_step
        draw::via2 $x $y_transit
    }
    set ::adfbamp_stage1_top [expr {$res_yA + $res_h}]

    # RELEASE DIODE
    # XM27 in an n-tap ring of its own. nl leaves its drain on metal2 for the
    # column that rises to the release devices.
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
    set x_nl_pad 8.0
    stage1::hline m2 $y27 $d27 [dict get $col nl]
    draw::via2 $x_nl_pad $y27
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
    # XM5, XM31, XM32, XM83 and XM84 with their top edges on one line and
    # every gate contacted on top; metal1 rises from strips and gates to the
    # tracks above
    lassign $n_ring n_left n_bottom n_right n_ring_top
    set n_devices {
        XM5 3.2 2.9 2 {vss tail} nfet_01v8
        XM31 6.6 3.1 2 {vss seg} nfet_01v8
        XM32 9.2 1 0.5 {seg tail} nfet_01v8
        XM83 15.5 3 3 {s83 nt} nfet_01v8_lvt
        XM84 20.0 3 3 {s84 v1} nfet_01v8_lvt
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
    foreach {first last} {XM5 XM31 XM32 XM32 XM83 XM84} {
        draw::rect li [lindex $bars($first) 0] [expr {$n_bar - 0.085}] [lindex $bars($last) 1] [expr {$n_bar + 0.085}]
    }
    set x $strip(XM83,nt)
    draw::rect li [expr {$x - 0.085}] [expr {$n_top - 0.05}] [expr {$x + 0.085}] $n_bar
    foreach {x net} [list 3.2 vbn 20.0 nt] {
        stage1::li_m1 $x $n_bar
        stage1::pick $x $n_bar $ntrack($net)
    }
    # hb taken off the short XM32 gate on li, clear of its strips
    set x_hb 8.3
    set y_hb [expr {$n_top + 0.7}]
    draw::rect li 9.115 $n_bar 9.285 [expr {$y_hb + 0.085}]
    draw::rect li $x_hb [expr {$y_hb - 0.085}] 9.285 [expr {$y_hb + 0.085}]
    draw::rect li [expr {$x_hb - 0.085}] [expr {$y_hb - 0.085}] [expr {$x_hb + 0.085}] [expr {$y_hb + 0.085}]
    stage1::li_m1 $x_hb $y_hb
    stage1::pick $x_hb $y_hb $ntrack(hb)
    # seg across the gap between XM31 and XM32
    draw::rect m1 [expr {$strip(XM31,seg) - 0.115}] [expr {$n_top - 1.0}] [expr {$strip(XM32,seg) + 0.115}] [expr {$n_top - 0.6}]

    set nspan [dict create \
        tail [list $strip(XM5,tail) [dict get $col tail]] \
        v1 [list [dict get $col v1] 30.2] \
        nt [list [dict get $col nt] 20.0] \
        s83 [list $strip(XM83,s83) [dict get $col s83]] \
        s84 [list $strip(XM84,s84) [dict get $col s84]] \
        vbn [list 3.2 [dict get $col vbn]] \
        hb [list $x_hb [dict get $col hb]]]
    dict for {net xs} $nspan {
        stage1::hline m2 $ntrack($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    draw::kit subconn_guard_draw {*}$n_ring
    draw::strap_ring {*}$n_ring

    # COLUMNS OF THE LOWER PART
    foreach net {tail v1 nt s83 s84} {
        stage1::column [dict get $col $net] $ntrack($net) $y_transit [list $ntrack($net)]
    }
    stage1::column [dict get $col vbn] 0.6 $y_transit [list $ntrack(vbn)]
    stage1::column [dict get $col nl] $y27 $y_transit [list $y27]
    stage1::column $x_nl_pad 0.6 $y27 {}
    stage1::column [dict get $col hb] 0.6 $ntrack(hb) [list $ntrack(hb)]

    # SUPPLIES
    set x_vss 3.0
    draw::via1 $x_vss $n_bottom 2

    # The pair's ring, and through it the resistor array's rings, are tied on
    # metal to the nfet ring, so that every p-tap is on vss in metal as well as
    # through the substrate.
    set x_vss_col 22.0
    set y_pair_ring [lindex $p_ring 1]
    foreach y [list $n_ring_top $y_pair_ring] {
        stage1::up $x_vss_col $y
    }
    stage1::vline m3 $x_vss_col $n_ring_top $y_transit
    draw::via2 $x_vss_col $y_transit
    stage1::vline m2 $x_vss_col $y_transit $y_step
    draw::via2 $x_vss_col $y_step
    stage1::vline m3 $x_vss_col $y_step $y_pair_ring

    # PORT PADS
    # na, nb, nt, tail and the resistor nodes stay unlabelled, so that a
    # flattened parent cannot join them by name to a net of another block.
    set pads [list \
        vss [expr {$x_vss - 0.6}] 0 [expr {$x_vss + 0.6}] 1.2 \
        inp 0 [expr {$y_inp - 0.6}] 1.2 [expr {$y_inp + 0.6}] \
        inn 0 [expr {$y_inn - 0.6}] 1.2 [expr {$y_inn + 0.6}] \
        v1 [expr {30.2 - 0.6}] [expr {$ntrack(v1) - 0.6}] [expr {30.2 + 0.6}] [expr {$ntrack(v1) + 0.6}] \
        vbn [expr {[dict get $col vbn] - 0.6}] 0 [expr {[dict get $col vbn] + 0.6}] 1.2 \
        hb [expr {[dict get $col hb] - 0.6}] 0 [expr {[dict get $col hb] + 0.6}] 1.2 \
        nl [expr {$x_nl_pad - 0.6}] 0 [expr {$x_nl_pad + 0.6}] 1.2]
    set ::adfbamp_stage1_pads [dict create]
    foreach {name px0 py0 px1 py1} $pads {
        draw::port_pad $name $px0 $py0 $px1 $py1 [expr {$name eq "vss" ? {2 2} : {2 1}}]
        dict set ::adfbamp_stage1_pads $name [list [expr {($px0 + $px1) / 2.0}] [expr {($py0 + $py1) / 2.0}]]
    }
    draw::area [expr {$x_vdd_cap - 0.3}] [expr {$y_vdd - 0.3}] [expr {$x_vdd_cap + 0.3}] [expr {$y_vdd + 0.3}]
    label vdd c metal3
    port make
    dict set ::adfbamp_stage1_pads vdd [list $x_vdd_cap $y_vdd]
    dict set ::adfbamp_stage1_pads top [list 0 $::adfbamp_stage1_top]

    select clear
    box values 0 0 0 0
}
