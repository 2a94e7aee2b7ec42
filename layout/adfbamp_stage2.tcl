source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_stage2 {} {
    draw::cell adfbamp_stage2
    draw::frame

    # FLOORPLAN
    # The lvt row holds XM20 and the single finger of XM6, each on a diffusion
    # of its own. XM20 is narrower than XM6 and has its top edge on XM6's, so
    # that every gate is contacted on top on one line. The v1 stub leaves to
    # the left without crossing nc, which drops from the XM20 drain to XM21 and
    # XM22 in the nfet ring below, and reaches the XM6 gate on metal2. The ring
    # keeps the width it had for 16 fingers of XM6, which the rings above are
    # drawn against.
    # The timer's MOS capacitor has its own p-tap ring right of the sink ring,
    # over the heavy, nu and gh pads, and the heavy-range raise has a p-tap row
    # of its own above the top ring.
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

    set row_x0 7.505               ;# XM20 drain strip
    set row_pitch 1.29             ;# the ring's former finger pitch
    set xm20_w 0.42
    set xm20_l 4.3
    set xm20_pitch [expr {$xm20_l + 0.29}]
    set xm6_l 2
    set xm6_pitch [expr {$xm6_l + 0.29}]
    set xm6_x0 [expr {$row_x0 + $xm20_pitch + 0.705}]   ;# XM6 source strip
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
    draw::device_by_strip xm20 sky130_fd_pr__pfet_01v8_lvt pdc $row_x0 [expr {$p_y0 + 5.0 - $xm20_w}] \
        [list w $xm20_w l $xm20_l nf 1 guard 0 topc 1 botc 0]
    draw::device_by_strip xm6 sky130_fd_pr__pfet_01v8_lvt pdc $xm6_x0 $p_y0 \
        [list w 5 l $xm6_l nf 1 guard 0 topc 1 botc 0]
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
    # XM20's source and XM6's source on vdd, XM6's drain on v2
    set x [expr {$row_x0 + $xm20_pitch}]
    draw::rect m1 [expr {$x - 0.115}] $p_bottom [expr {$x + 0.115}] [expr {$p_y0 + 5.05 - $xm20_w}]
    draw::rect m1 [expr {$xm6_x0 - 0.115}] $p_bottom [expr {$xm6_x0 + 0.115}] [expr {$p_y0 + 0.05}]
    set x_v2 [expr {$xm6_x0 + $xm6_pitch}]
    draw::kit via1_draw [expr {$x_v2 - 0.13}] [expr {$p_mid - 0.3}] \
        [expr {$x_v2 + 0.13}] [expr {$p_mid + 0.3}]

    # v1 gates of XM20 and XM6, with the stub to the pad over the XM24 drain
    set g0 [expr {$row_x0 + 0.5*$xm20_pitch}]
    set g1 [expr {$xm6_x0 + 0.5*$xm6_pitch}]
    foreach x [list $g0 $g1] {
        draw::rect m1 [expr {$x - 0.48}] [expr {$p_gate - 0.115}] [expr {$x + 0.48}] [expr {$p_gate + 0.215}]
        draw::kit via1_draw [expr {$x - 0.3}] [expr {$p_gate - 0.08}] [expr {$x + 0.3}] [expr {$p_gate + 0.18}]
    }
    draw::rect m2 0.1 [expr {$p_gate - 0.13}] [expr {$g1 + 0.3}] [expr {$p_gate + 0.23}]
    set x [expr {$pair_x0 + 2*$pair_pitch}]
    draw::kit via1_draw [expr {$x - 0.13}] [expr {$p_gate - 0.08}] [expr {$x + 0.13}] [expr {$p_gate + 0.18}]

    # v2 drain bar out to the right edge
    draw::rect m2 [expr {min($x_v2, $row_x0 + 4*$row_pitch) - 0.2}] [expr {$p_mid - 0.4}] \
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
    set y_nc [expr {$p_y0 + 5.0 - $xm20_w / 2.0}]
    draw::kit via1_draw [expr {$row_x0 - 0.13}] [expr {$y_nc - 0.13}] [expr {$row_x0 + 0.13}] [expr {$y_nc + 0.13}]
    draw::kit via1_draw [expr {$sink_x0 - 0.13}] [expr {$n_mid - 0.3}] [expr {$sink_x0 + 0.13}] [expr {$n_mid + 0.3}]
    draw::rect m2 [expr {$row_x0 - 0.2}] [expr {$n_mid - 0.35}] [expr {$row_x0 + 0.2}] [expr {$y_nc + 0.2}]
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

    # CLAMP AND HOLD
    # Three rings above the lvt row. The nfets of both sections, except XM44,
    # sit in one row in a p-tap ring, XM48 and XM43 in a small n-well on the lvt
    # ring's top side at the v2 end, and the long pull-ups with XM60, XM62 and
    # XM42 in an n-tap ring at the top. Their nets run on metal2 lines in the
    # channel between the p-tap ring and the top ring, and each strip or gate
    # reaches its line on a metal1 stub through an opening in the ring's strap.
    # XM44 sits in the raise row above the top ring.
    set stubs {}
    set stub {{x from line} {
        upvar 1 stubs stubs
        draw::rect m1 [expr {$x - 0.115}] [expr {min($from, $line)}] [expr {$x + 0.115}] [expr {max($from, $line)}]
        draw::via1 $x $line
        lappend stubs [list $x [expr {min($from, $line)}] [expr {max($from, $line)}]]
    }}
    set line {{y x0 x1} {
        draw::rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
    }}
    set gate {{x y} {
        draw::mcon $x $y
        draw::pad m1 $x $y 0.115 0.145
    }}
    set tie {{x y0 y1} {
        draw::rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
    }}
    # openings of a strap side at y for the stubs that cross it
    set openings {{y} {
        upvar 1 stubs stubs
        set spans {}
        foreach span $stubs {
            lassign $span x y0 y1
            if {$y0 < $y + 0.3 && $y1 > $y - 0.3} {
                lappend spans [list [expr {$x - 0.16}] [expr {$x + 0.16}]]
            }
        }
        return $spans
    }}

    # The hold row's ring reaches into the block's left margin, because its
    # five vbn units leave no room beside the XM48/XM43 ring otherwise.
    set hold_p_left 0.4
    set hold_p_bottom 14.9
    set hold_p_top 18.5
    set hold_n_left 30.8
    set hold_n_right 35.2
    set hold_n_bottom [expr {$p_top + 0.75}]
    set hold_n_top [expr {$hold_n_bottom + 3.1}]
    set top_bottom 22.1
    set top_top 30.9
    set band_bottom [expr {$top_top + 0.65}]
    set y_landing [expr {$top_top - 0.55}]    ;# bridge foot inside the top ring
    set n_row 15.4
    set y_vbn 19.1
    set y_nm 19.7
    set y_nd 20.3
    set y_gh 20.9
    set y_nh 21.5

    # NFET ROW
    # XM52, XM50, XM55, the vbn units and XM51, gates on top. Each entry gives
    # the device, its finger width and length, the nets of its strips from the
    # left and the net of its gates. The two fingers of XM41 and the stack XM61
    # over XM61B share one diffusion, four 2/2 units on vss, nh, vss, nd1, nd.
    # XM49 (1.4/2) and the mirror's XM50 (0.42/2) and diode XM51 (1/1) have
    # diffusions of their own, XM51 at the row's right end. The gates of a shared diffusion are joined by an
    # li bar over the strips and leave through one stub. XM55 stands next to
    # XM49 with the same length and the same drain-to-source direction, so that
    # the raised ceiling keeps its ratio to the clamp's own unit.
    set nfets {
        xm52 0.42 8 {vss v1} nh
        xm50 0.42 2 {nv vss} nm
        xm55 1.5 2 {nm2 vss} vbn
        xm49 1.4 2 {nm vss} vbn
        xm41_xm61 2 2 {vss nh vss nd1 nd} vbn
        xm51 1 1 {vss nm} nm
    }
    set gap 0.27
    set lines [dict create vbn $y_vbn nm $y_nm nd $y_nd gh $y_gh nh $y_nh]
    set x [expr {$hold_p_left + 0.5}]
    foreach {name width length strips gate_net} $nfets {
        set fingers [expr {[llength $strips] - 1}]
        set pitch [expr {$length + 0.29}]
        draw::device_at $name sky130_fd_pr__nfet_01v8 $x $n_row \
            [list w $width l $length nf $fingers guard 0 topc 1 botc 0 viagate 0]
        set strip_mid [expr {$n_row + 0.13 + $width / 2.0}]
        set gate_y [expr {$n_row + $width + 0.405}]
        set k 0
        foreach net $strips {
            set sx [expr {$x + 0.145 + $k * $pitch}]
            set nstrip($name,$net) $sx
            if {$net eq "vss"} {
                apply $tie $sx $hold_p_bottom $strip_mid
            } elseif {[dict exists $lines $net]} {
                apply $stub $sx $strip_mid [dict get $lines $net]
            }
            incr k
        }
        if {$fingers > 1} {
            draw::rect li [expr {$x + 0.29}] [expr {$gate_y - 0.085}] \
                [expr {$x + 0.145 + $fingers * $pitch - 0.145}] [expr {$gate_y + 0.085}]
        }
        set gate_x [expr {$x + 0.145 + $pitch / 2}]
        apply $gate $gate_x $gate_y
        apply $stub $gate_x $gate_y [dict get $lines $gate_net]
        set x [expr {$x + $fingers * $pitch + 0.29 + $gap}]
    }
    set hold_p_right [expr {$x - $gap + 0.47}]

    # v1 from the lvt row's metal2 line straight up to the XM52 drain. The
    # XM50 drain beside it (nv) rises on metal3 to its pad on the top edge,
    # where the core takes it to the tracking ceiling.
    set v1_x $nstrip(xm52,v1)
    set v1_y [expr {$n_row + 0.34}]
    if {$v1_x > $g1} {error "the v1 riser at $v1_x misses the lvt row's metal2 line"}
    draw::rect m2 [expr {$v1_x - 0.2}] [expr {$p_gate - 0.13}] [expr {$v1_x + 0.2}] [expr {$v1_y + 0.2}]
    draw::via1 $v1_x $v1_y
    set nv_x $nstrip(xm50,nv)
    set nv_y [expr {$v1_y + 0.8}]
    draw::via1 $nv_x $v1_y
    draw::rect m2 [expr {$nv_x - 0.19}] [expr {$v1_y - 0.2}] [expr {$nv_x + 0.19}] $nv_y
    draw::via2 $nv_x $nv_y 1 2

    # vss from the stage's pad on metal3 to the ring's bottom side
    draw::rect m3 4.7 0.6 5.3 [expr {$hold_p_bottom + 0.3}]
    draw::via2 5.0 $hold_p_bottom 2 2
    draw::via1 5.0 $hold_p_bottom 2

    # vbn from its pad on metal3 to its line
    draw::rect m3 [expr {$vbn_x - 0.3}] 0.6 [expr {$vbn_x + 0.3}] [expr {$y_vbn + 0.3}]
    draw::via2 $vbn_x $y_vbn 2 1

    # XM48 AND XM43
    # XM48 is turned so that its gate faces v2 below, which reaches it and the
    # XM43 drain from the v2 drain bar of the lvt row. The n-well joins the lvt
    # row's well.
    set xm48_x [expr {$hold_n_left + 0.22}]
    set xm43_x [expr {$xm48_x + 1.94 + 0.35}]
    set hn_row [expr {$hold_n_bottom + 0.4}]
    draw::device_at xm48 sky130_fd_pr__pfet_01v8 $xm48_x $hn_row \
        {w 1 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0} 180
    draw::device_at xm43 sky130_fd_pr__pfet_01v8 $xm43_x [expr {$hn_row + 0.195}] \
        {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0}
    set hn_strip0 [expr {$hn_row + 0.505}]
    set hn_strip1 [expr {$hn_row + 1.505}]
    set xm48_gate_x [expr {$xm48_x + 0.97}]
    set xm48_gate_y [expr {$hn_row + 0.185}]
    set xm43_drain [expr {$xm43_x + 0.325}]
    apply $gate $xm48_gate_x $xm48_gate_y
    draw::via1 $xm48_gate_x $xm48_gate_y
    draw::via1 $xm43_drain [expr {$hn_strip0 + 0.2}]
    draw::rect m2 [expr {$xm48_gate_x - 0.2}] [expr {$xm48_gate_y - 0.2}] [expr {$xm43_drain + 0.2}] [expr {$hn_strip0 + 0.4}]
    draw::rect m2 [expr {$xm43_drain - 0.2}] [expr {$p_mid + 0.1}] [expr {$xm43_drain + 0.2}] [expr {$hn_strip0 + 0.4}]
    # the lvt row's drain bar runs on past the v2 pad to XM43's drain
    draw::rect m2 [expr {$pad_right - 0.5}] [expr {$p_mid - 0.4}] [expr {$xm43_drain + 0.2}] [expr {$p_mid + 0.4}]
    apply $tie [expr {$xm48_x + 0.325}] [expr {$hn_strip0 + 0.5}] $hold_n_top
    apply $stub [expr {$xm48_x + 1.615}] [expr {$hn_strip0 + 0.5}] $y_nm
    apply $tie [expr {$xm43_x + 1.115}] [expr {$hn_strip0 + 0.5}] $hold_n_top
    set xm43_gate_x [expr {$xm43_x + 0.72}]
    set xm43_gate_y [expr {$hn_row + 0.195 + 1.63}]
    apply $gate $xm43_gate_x $xm43_gate_y
    apply $stub $xm43_gate_x $xm43_gate_y $y_gh

    # TOP RING
    # The pull-ups run from XM40 (vdd) down to XM47 (nh), joined at alternate
    # ends as in the bias generator. The supply detector's XM56 is a fifth row
    # of the same shape above them, with its source on XM40's vdd tie and its
    # drain (nu) on the right. Every gate of the stack and the XM60 gate are on
    # vss through one metal1 column from the p-tap ring below, which crosses
    # into the raise row's ring on metal2.
    set pull_x [expr {$ring_left + 0.22}]
    set pull_y0 [expr {$top_bottom + 0.09}]
    set pullups {xm47 xm46 xm45 xm40 xm56}
    for {set k 0} {$k < 5} {incr k} {
        set yp($k) [expr {$pull_y0 + $k * 1.72}]
        draw::device_at [lindex $pullups $k] sky130_fd_pr__pfet_01v8 $pull_x $yp($k) \
            {w 0.42 l 20 nf 1 guard 0 topc 1 botc 0 viagate 0}
    }
    set pull_left [expr {$pull_x + 0.325}]
    set pull_right [expr {$pull_x + 20.615}]
    apply $tie $pull_right [expr {$yp(0) + 0.31}] [expr {$yp(1) + 0.73}]
    apply $tie $pull_left [expr {$yp(1) + 0.31}] [expr {$yp(2) + 0.73}]
    apply $tie $pull_right [expr {$yp(2) + 0.31}] [expr {$yp(3) + 0.73}]
    apply $stub $pull_left [expr {$yp(0) + 0.52}] $y_nh
    apply $tie $pull_left [expr {$yp(3) + 0.52}] $top_top
    set vss_x 17.5
    apply $tie $vss_x $hold_p_top $y_landing
    lappend stubs [list $vss_x [expr {$hold_p_top + 0.5}] $y_landing]
    foreach y [list $y_landing $band_bottom] {
        draw::via1 $vss_x $y
    }
    draw::rect m2 [expr {$vss_x - 0.16}] [expr {$y_landing - 0.2}] [expr {$vss_x + 0.16}] [expr {$band_bottom + 0.2}]
    for {set k 0} {$k < 5} {incr k} {
        draw::mcon $vss_x [expr {$yp($k) + 1.05}]
    }
    set y_nu [expr {$yp(4) + 0.52}]
    draw::via1 $pull_right $y_nu

    # XM60, XM62 (lvt) and XM42 beside XM47, gates on top. The XM60 gate
    # shares the XM47 gate's li.
    set small_x0 [expr {$pull_x + 22.18}]
    set small {
        xm60 sky130_fd_pr__pfet_01v8 0.5 2 nd vdd vss
        xm62 sky130_fd_pr__pfet_01v8_lvt 1 1 nh vdd nd
        xm42 sky130_fd_pr__pfet_01v8 0.42 1 gh vdd nh
    }
    set x $small_x0
    foreach {name device width length left right gate_net} $small {
        draw::device_at $name $device $x $pull_y0 \
            [list w $width l $length nf 1 guard 0 topc 1 botc 0 viagate 0]
        set strip_mid [expr {$pull_y0 + 0.31 + $width / 2.0}]
        set strips [list [expr {$x + 0.325}] [expr {$x + 0.615 + $length}]]
        foreach net [list $left $right] sx $strips {
            if {$net eq "vdd"} {
                apply $tie $sx $top_bottom $strip_mid
            } else {
                apply $stub $sx $strip_mid [dict get $lines $net]
            }
        }
        set gate_y [expr {$pull_y0 + $width + 0.63}]
        if {$gate_net eq "vss"} {
            set xm60_gate_li [list [expr {$x + 0.47}] $gate_y]
        } else {
            apply $gate [expr {$x + 0.47 + $length / 2.0}] $gate_y
            apply $stub [expr {$x + 0.47 + $length / 2.0}] $gate_y [dict get $lines $gate_net]
        }
        set x [expr {$x + 0.94 + $length + 0.36}]
    }
    lassign $xm60_gate_li gate_left gate_y
    draw::rect li [expr {$pull_x + 20.3}] [expr {$yp(0) + 0.965}] [expr {$pull_x + 21.5}] [expr {$gate_y + 0.085}]
    draw::rect li [expr {$pull_x + 21.5}] [expr {$gate_y - 0.085}] [expr {$gate_left + 0.1}] [expr {$gate_y + 0.085}]

    # RAISE ROW
    # The series switches XM59, XM58 and XM53 share one diffusion, and XM57,
    # XMT6, XMT3 and XM44 sit beside them in a p-tap ring above the top ring,
    # gates contacted at the bottom. Each gate and each strip not on vss crosses
    # both rings' sides on a metal2 bridge, so that neither strap is opened,
    # and goes on as a metal1 stub to a metal2 track of its net over the top
    # ring, where the risers from the channel and the pads land on metal3. The
    # shared diffusion's end strips are too close to its gates for bridges of
    # their own: nm joins the XMT3 gate's bridge inside the row, and nm2 comes
    # up from XM55 on metal3.
    set tracks [dict create ntp 24.8 heavy 25.6 nh 25.6 nm 26.4 gh 26.4 nt 27.2 \
        vbn 28.8 nu $y_nu]
    set track_members [dict create nu $pull_right]
    set band_left 12.5
    set band_row [expr {$band_bottom + 0.335}]
    set band_top [expr {$band_row + 0.44 + 1.0 + 0.4}]
    set strip_bottom [expr {$band_row + 0.44}]
    set gate_y [expr {$band_row + 0.165}]
    set band {
        xm57 0.8 2 {vss nu} vbn 13.0
        xmt6 0.42 4 {vss nt} vbn 16.03
        xm59_xm58_xm53 1 0.5 {nm2 nm3 nm1 nm} {nt nu heavy} 23.45
        xmt3 1 1 {vss ntp} nm 26.56
        xm44 0.42 1 {gh vss} nh 28.59
    }
    set bridge {{x from y} {
        upvar 1 stubs stubs
        upvar 1 y_landing y_landing
        draw::via1 $x $from
        draw::rect m2 [expr {$x - 0.16}] [expr {$y_landing - 0.2}] [expr {$x + 0.16}] [expr {$from + 0.2}]
        draw::via1 $x $y_landing
        draw::rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y_landing
        draw::via1 $x $y
        lappend stubs [list $x $y $y_landing]
    }}
    foreach {name width length strips gate_nets x} $band {
        set fingers [expr {[llength $strips] - 1}]
        set pitch [expr {$length + 0.29}]
        draw::device_at $name sky130_fd_pr__nfet_01v8 $x $band_row \
            [list w $width l $length nf $fingers guard 0 topc 0 botc 1 viagate 0]
        set k 0
        foreach net $strips {
            set sx [expr {$x + 0.145 + $k * $pitch}]
            set band_strip($name,$net) $sx
            if {$net eq "vss"} {
                apply $tie $sx $band_bottom $strip_bottom
            } elseif {$fingers == 1} {
                apply $bridge $sx [expr {$strip_bottom + 0.3}] [dict get $tracks $net]
                dict lappend track_members $net $sx
            }
            incr k
        }
        set k 0
        foreach net $gate_nets {
            set gx [expr {$x + 0.145 + ($k + 0.5) * $pitch}]
            set band_gate($name,$net) $gx
            apply $gate $gx $gate_y
            apply $bridge $gx $gate_y [dict get $tracks $net]
            dict lappend track_members $net $gx
            incr k
        }
    }
    set band_right [expr {$x + 1.58 + 0.5}]

    # nm from the end strip to the XMT3 gate's bridge, over the XMT3 vss strip
    set x_from $band_strip(xm59_xm58_xm53,nm)
    set x_to $band_gate(xmt3,nm)
    set y_join [expr {$strip_bottom + 0.3}]
    draw::via1 $x_from $y_join
    draw::rect m2 [expr {$x_from - 0.16}] [expr {$y_join - 0.2}] [expr {$x_to + 0.16}] [expr {$y_join + 0.2}]
    draw::rect m2 [expr {$x_to - 0.16}] $gate_y [expr {$x_to + 0.16}] [expr {$y_join + 0.2}]

    # TIMER MIRROR
    # XMT8 and XMT9 are the two fingers of one pfet on a shared vdd strip, in
    # the free right end of the top ring, with the diode's strip tied to the
    # joined gates in li.
    set mirror_x 29.5
    set mirror_y 27.6
    draw::device_at xmt8_xmt9 sky130_fd_pr__pfet_01v8 $mirror_x $mirror_y \
        {w 1 l 1 nf 2 guard 0 topc 1 botc 0 viagate 0}
    set mirror_bottom [expr {$mirror_y + 0.31}]
    set mirror_gate [expr {$mirror_y + 1.63}]
    set x_ntp [expr {$mirror_x + 0.325}]
    set x_nt [expr {$mirror_x + 2.905}]
    apply $stub $x_ntp $mirror_bottom [dict get $tracks ntp]
    dict lappend track_members ntp $x_ntp
    apply $stub $x_nt $mirror_bottom [dict get $tracks nt]
    dict lappend track_members nt $x_nt
    apply $tie [expr {$mirror_x + 1.615}] [expr {$mirror_y + 1.31}] $top_top
    draw::rect li [expr {$x_ntp - 0.085}] [expr {$mirror_gate - 0.085}] [expr {$mirror_x + 2.76}] [expr {$mirror_gate + 0.085}]
    draw::rect li [expr {$x_ntp - 0.085}] [expr {$mirror_y + 1.33}] [expr {$x_ntp + 0.085}] $mirror_gate

    # MOS CAPACITOR
    # XMT7 as two 3/6 fingers in its own p-tap ring in the free corner under
    # the lvt row, beside the sink ring. Its strips are all vss.
    set cap_left 18.0
    set cap_bottom 1.1
    set cap_top 5.5
    set cap_x [expr {$cap_left + 0.5}]
    set cap_row [expr {$cap_bottom + 0.37}]
    set cap_right [expr {$cap_x + 12.87 + 0.5}]
    draw::device_at xmt7 sky130_fd_pr__nfet_01v8 $cap_x $cap_row \
        {w 3 l 6 nf 2 guard 0 topc 1 botc 0 viagate 0}
    for {set k 0} {$k < 3} {incr k} {
        apply $tie [expr {$cap_x + 0.145 + $k * 6.29}] $cap_bottom [expr {$cap_row + 0.5}]
    }
    set cap_gate [expr {$cap_row + 3.405}]
    draw::rect li [expr {$cap_x + 0.29}] [expr {$cap_gate - 0.085}] [expr {$cap_x + 12.58}] [expr {$cap_gate + 0.085}]
    draw::rect m1 $n_right 2.885 $cap_left 3.115    ;# to the sink ring

    # RISERS
    # metal3 from the channel lines, the hold row, the pads and the capacitor
    # gate up to the tracks
    set x_nm 23.8
    set x_nt_riser 25.4
    set x_heavy 26.4
    set x_nu 28.0
    set x_gh 29.6
    set x_nh 30.8
    set riser {{net x y0 y1} {
        upvar 1 track_members track_members
        draw::rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
        draw::via2 $x $y1 2 1
        dict lappend track_members $net $x
    }}
    draw::via2 $x_nm $y_nm 2 1
    apply $riser nm $x_nm $y_nm [dict get $tracks nm]
    draw::via2 $x_nh $y_nh 2 1
    apply $riser nh $x_nh $y_nh [dict get $tracks nh]
    draw::via2 $x_gh $y_gh 2 1
    apply $riser gh $x_gh 0.6 [dict get $tracks gh]
    apply $riser heavy $x_heavy 0.6 [dict get $tracks heavy]
    apply $riser nu $x_nu 0.6 [dict get $tracks nu]
    draw::rect m3 [expr {$vbn_x - 0.3}] $y_vbn [expr {$vbn_x + 0.3}] [dict get $tracks vbn]
    apply $riser vbn $vbn_x $y_vbn [dict get $tracks vbn]

    # nm2 from the XM55 drain on metal2 to a column right of the vbn riser, up
    # it to the raise row, and across on metal3 to the shared diffusion's end
    # strip
    set x_drain $nstrip(xm55,nm2)
    set x_nm2 [expr {$vbn_x + 0.9}]
    draw::via1 $x_drain [expr {$n_row + 0.5}]
    draw::rect m2 [expr {$x_drain - 0.2}] [expr {$n_row + 0.3}] [expr {$x_drain + 0.2}] [expr {$n_row + 1.3}]
    draw::rect m2 [expr {$x_drain - 0.2}] [expr {$n_row + 0.9}] [expr {$x_nm2 + 0.2}] [expr {$n_row + 1.3}]
    draw::via2 $x_nm2 [expr {$n_row + 1.1}] 1 2
    set x_to $band_strip(xm59_xm58_xm53,nm2)
    set y_nm2 [expr {$strip_bottom + 0.7}]
    draw::rect m3 [expr {$x_nm2 - 0.2}] [expr {$n_row + 1.1}] [expr {$x_nm2 + 0.2}] [expr {$y_nm2 + 0.2}]
    draw::rect m3 [expr {$x_nm2 - 0.2}] [expr {$y_nm2 - 0.2}] $x_to [expr {$y_nm2 + 0.2}]
    draw::via2 $x_to $y_nm2 2 1
    draw::via1 $x_to [expr {$strip_bottom + 0.25}]
    draw::rect m2 [expr {$x_to - 0.16}] [expr {$strip_bottom + 0.05}] [expr {$x_to + 0.16}] $y_nm2

    # nt from the capacitor's joined gates, contacted over the second finger
    apply $gate $x_nt_riser $cap_gate
    draw::via1 $x_nt_riser $cap_gate
    draw::rect m2 [expr {$x_nt_riser - 0.2}] [expr {$cap_gate - 0.2}] [expr {$x_nt_riser + 0.2}] [expr {$cap_top + 1.0}]
    draw::via2 $x_nt_riser [expr {$cap_top + 0.6}] 1 2
    apply $riser nt $x_nt_riser [expr {$cap_top + 0.6}] [dict get $tracks nt]

    # TRACKS
    dict for {net xs} $track_members {
        apply $line [dict get $tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # CHANNEL LINES
    set members [dict create]
    foreach span $stubs {
        lassign $span sx y0 y1
        dict for {net y} $lines {
            if {abs($y0 - $y) < 0.001 || abs($y1 - $y) < 0.001} {
                dict lappend members $net $sx
            }
        }
    }
    dict lappend members nm $x_nm
    dict lappend members gh $x_gh
    dict lappend members nh $x_nh
    dict for {net xs} $members {
        if {$net eq "vbn"} {lappend xs $vbn_x}
        apply $line [dict get $lines $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # RINGS
    draw::kit subconn_guard_draw $hold_p_left $hold_p_bottom $hold_p_right $hold_p_top
    draw::strap_ring $hold_p_left $hold_p_bottom $hold_p_right $hold_p_top \
        [dict create top [apply $openings $hold_p_top]]
    draw::kit nwell_draw $hold_n_left $hold_n_bottom $hold_n_right $hold_n_top
    draw::strap_ring $hold_n_left $hold_n_bottom $hold_n_right $hold_n_top \
        [dict create top [apply $openings $hold_n_top]]
    draw::kit nwell_draw $ring_left $top_bottom $hold_n_right $top_top
    draw::strap_ring $ring_left $top_bottom $hold_n_right $top_top \
        [dict create bottom [apply $openings $top_bottom]]
    draw::rect nwell [expr {$ring_left - 0.385}] [expr {$top_bottom - 0.385}] \
        [expr {$hold_n_right + 0.385}] [expr {$top_top + 0.385}]
    draw::rect nwell [expr {$hold_n_left - 0.385}] [expr {$p_top}] \
        [expr {$hold_n_right + 0.385}] [expr {$hold_n_top + 0.385}]
    # vdd from the lvt ring's top side up through the small ring to the top ring
    foreach x [list $hold_n_left [expr {min($xm43_x - 0.1, $p_right)}]] {
        apply $tie $x $p_top $hold_n_bottom
    }
    apply $tie $hold_n_right $hold_n_top $top_bottom
    draw::kit subconn_guard_draw $band_left $band_bottom $band_right $band_top
    draw::strap_ring $band_left $band_bottom $band_right $band_top
    draw::kit subconn_guard_draw $cap_left $cap_bottom $cap_right $cap_top
    draw::strap_ring $cap_left $cap_bottom $cap_right $cap_top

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
    draw::rect m3 [expr {$nv_x - 0.2}] $nv_y [expr {$nv_x + 0.2}] [expr {$band_top - 0.6}]
    lappend pads nv [list [expr {$nv_x - 0.6}] [expr {$band_top - 1.2}] [expr {$nv_x + 0.6}] $band_top]
    foreach {name x} [list heavy $x_heavy nu $x_nu gh $x_gh] {
        lappend pads $name [list [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.2]
    }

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
