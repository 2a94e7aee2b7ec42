source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_bias {} {
    draw::cell adfbamp_bias
    draw::frame

    # WIRING
    # A contact on a wire has its metal1 0.06 um wider along the wire (h or v).
    set contact {{x y {along h}} {
        draw::mcon $x $y
        lassign [expr {$along eq "h" ? {0.145 0.115} : {0.115 0.145}}] dx dy
        draw::pad m1 $x $y $dx $dy
    }}

    # A strip is wired by a metal1 stub from its end to its line, with a via
    # there. Each stub is kept in stubs, so that the n-tap ring's strap can
    # open where one crosses it.
    set stubs {}
    set stub {{x from line} {
        upvar 1 stubs stubs
        draw::rect m1 [expr {$x - 0.115}] [expr {min($from, $line)}] [expr {$x + 0.115}] [expr {max($from, $line)}]
        draw::via1 $x $line
        lappend stubs [list $x [expr {min($from, $line) - 0.2}] [expr {max($from, $line) + 0.2}]]
    }}
    set line {{y x0 x1} {
        draw::rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
    }}

    # FLOORPLAN
    # From the bottom: the resistor, the nfet row with its gate bar underneath,
    # a channel of metal2 lines, then the n-well with the two pfet mirror rows
    # and, to their right, the start-up pull-ups. Vertical links on the left
    # join the channels, outside the n-well. Tap strips run between the nfet
    # units and along the pfet rows, so that no gate is more than 5 um from a
    # tap of its type.
    set width 105.2                ;# p-tap ring, centre lines
    set height 45.8
    set x_ibias 1.4                ;# vertical links
    set x_vn 2.4
    set x_vr 3.4
    set well_left 4.8              ;# n-tap ring, centre lines
    set well_right 103.6
    set well_bottom 23.0
    set well_top 44.5

    set res_x 4.6                  ;# resistor, turned to lie along x
    set res_y 1.2
    set n_y 10.6                   ;# nfet row
    set n_pitch 5.6
    set n_x0 11.765
    set xs5_x 53.1
    set xs5_w 10                   ;# start-up sense device, width of each finger
    set xs6_x 70.32                ;# start-up device, xs7 beside it
    set xs6_w 1.68
    set xs6_y [expr {21.14 - $xs6_w}]
    set xs7_x 72.32
    set xs7_y 20.72
    set p_x 5.2                    ;# pfet rows
    set p_w 6
    set p_l 12
    set p1_y 27.2
    set p2_y [expr {$p1_y + $p_w + 1.3}]
    set p_pitch [expr {$p_l + 0.29}]
    set s_x 81.45                  ;# start-up pull-ups
    set s_y0 24.4
    set s_pitch 2.3

    # Channel between the nfet row and the lower pfet row
    set y_vr 21.6
    set y_vss 22.45                ;# its vias clear the n-tap ring's strap
    set y_vst 23.7
    set y_vp 24.6
    set y_ibias 25.5
    set y_vdd 26.4
    set y_vn 27.0                  ;# xp2 drain of the lower row
    # Channel above the upper pfet row
    set y_ibias_top 41.8
    set y_vn_top 42.7
    set y_vdd_top 43.6

    # NFET ROW
    # dummy, xn2a, xn2b, xn1, xn2c, xn2d, dummy: every unit is an island of
    # two 10/2 fingers, so that xn1 sits on the centroid of the four K units.
    # Gates are contacted underneath, and the strips leave upwards. xs5
    # continues the row as three more islands of the same kind.
    set nparams {w 10 l 2 nf 2 guard 0 topc 0 botc 1 viagate 0}
    set units_n {dn1 xn2a xn2b xn1 xn2c xn2d dn2}
    for {set k 0} {$k < 7} {incr k} {
        set xn([lindex $units_n $k]) [expr {$n_x0 + $k * $n_pitch}]
        draw::device_at [lindex $units_n $k] sky130_fd_pr__nfet_01v8 $xn([lindex $units_n $k]) $n_y $nparams
    }
    set xn(xs5) $xs5_x
    set units_s {xs5a xs5b xs5c}
    for {set k 0} {$k < 3} {incr k} {
        set xn([lindex $units_s $k]) [expr {$xs5_x + $k * $n_pitch}]
        draw::device_at [lindex $units_s $k] sky130_fd_pr__nfet_01v8 $xn([lindex $units_s $k]) $n_y \
            [list w $xs5_w l 2 nf 2 guard 0 topc 0 botc 1 viagate 0]
    }
    draw::device_at xs6 sky130_fd_pr__nfet_01v8 $xs6_x $xs6_y \
        [list w $xs6_w l 1 nf 1 guard 0 topc 1 botc 0 viagate 0]
    draw::device_at xs7 sky130_fd_pr__nfet_01v8 $xs7_x $xs7_y {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0}

    # Island geometry from its lower left corner
    set n_top [expr {$n_y + 10.44}]
    set n_pad0 [expr {$n_y + 0.08}]
    set n_pad1 [expr {$n_y + 0.25}]
    set n_strip0 [expr {$n_y + 0.42}]

    # vn gate bar under xn2a to xn2d and xn1, and under xs5
    draw::rect li [expr {$xn(xn2a) + 0.29}] $n_pad0 [expr {$xn(xn2d) + 4.58}] $n_pad1
    draw::rect li [expr {$xn(xs5a) + 0.29}] $n_pad0 [expr {$xn(xs5c) + 4.58}] $n_pad1
    set y_vn_bar [expr {($n_pad0 + $n_pad1) / 2}]
    draw::rect m1 [expr {$x_vn - 0.2}] [expr {$y_vn_bar - 0.11}] [expr {$xn(xs5c) + 3.5}] [expr {$y_vn_bar + 0.11}]
    foreach unit [concat {xn2a xn2b xn1 xn2c xn2d} $units_s] {
        foreach x {1.29 3.58} {
            apply $contact [expr {$xn($unit) + $x}] $y_vn_bar
        }
    }

    # xn1 is the diode: its drain drops onto the gate bar.
    set x [expr {$xn(xn1) + 2.435}]
    draw::rect li [expr {$x - 0.085}] $n_pad0 [expr {$x + 0.085}] $n_strip0

    # The dummies have gates, sources and drains on vss.
    foreach unit {dn1 dn2} {
        draw::rect li [expr {$xn($unit) + 0.06}] $n_pad0 [expr {$xn($unit) + 4.58}] $n_pad1
        draw::rect li [expr {$xn($unit) + 0.06}] $n_pad0 [expr {$xn($unit) + 0.23}] $n_strip0
    }

    # strips up to the channel
    foreach unit {dn1 xn1 dn2} {
        foreach x {0.145 4.725} {
            apply $stub [expr {$xn($unit) + $x}] $n_top $y_vss
        }
    }
    apply $stub [expr {$xn(dn1) + 2.435}] $n_top $y_vss
    apply $stub [expr {$xn(dn2) + 2.435}] $n_top $y_vss
    set xs5_top [expr {$n_y + 0.44 + $xs5_w}]
    foreach unit $units_s {
        foreach x {0.145 4.725} {
            apply $stub [expr {$xn($unit) + $x}] $xs5_top $y_vss
        }
        apply $stub [expr {$xn($unit) + 2.435}] $xs5_top $y_vst
    }
    foreach unit {xn2a xn2b xn2c xn2d} {
        foreach x {0.145 4.725} {
            apply $stub [expr {$xn($unit) + $x}] $n_top $y_vr
        }
        apply $stub [expr {$xn($unit) + 2.435}] $n_top $y_vp
    }

    # p-tap columns in the gaps between the units, at both ends of the row and
    # between the islands of xs5, each with a stub to the vss line
    set unit_width [expr {2 * 2 + 3 * 0.29}]
    set gap [expr {($n_pitch - $unit_width) / 2}]
    set columns [list [expr {$xn(dn1) - $gap}] [expr {$xs5_x - $gap}]]
    foreach unit [concat $units_n $units_s] {
        lappend columns [expr {$xn($unit) + $unit_width + $gap}]
    }
    foreach x $columns {
        draw::tap_strip ptap y $x [expr {$n_y + 0.6}] $n_top
        apply $stub $x $n_top $y_vss
    }

    # xs6 and xs7 share their length, orientation and strip tops. xs6: source
    # to vss, drain to vp, gate up to vst. xs7 is the diode on vst, its gate
    # joined to its drain below the n-tap ring, so that one stub crosses it.
    set strip_top [expr {$xs6_y + $xs6_w + 0.13}]
    set gate_y [expr {$xs6_y + $xs6_w + 0.405}]
    apply $stub [expr {$xs6_x + 0.145}] $strip_top $y_vss
    apply $stub [expr {$xs6_x + 1.435}] $strip_top $y_vp
    apply $contact [expr {$xs6_x + 0.79}] $gate_y v
    apply $stub [expr {$xs6_x + 0.79}] $gate_y $y_vst
    apply $stub [expr {$xs7_x + 0.145}] $strip_top $y_vss
    apply $stub [expr {$xs7_x + 1.435}] $strip_top $y_vst
    apply $contact [expr {$xs7_x + 0.79}] $gate_y v
    draw::rect m1 [expr {$xs7_x + 0.675}] [expr {$gate_y - 0.115}] [expr {$xs7_x + 1.55}] [expr {$gate_y + 0.115}]

    # PFET ROWS
    # Every mirror device is two single 6/12 fingers, one in each row. The
    # lower row reads xp1 xp3a xp3b xp2 and the upper one xp2 xp3b xp3a xp1,
    # so that all four devices share one centroid and each one's two fingers
    # carry current in opposite directions. xp3a and xp3b share the middle
    # drain strip (ibias). The end strips are drains, so the dummy fingers at
    # the row ends sit on diffusions of their own with every terminal on vdd.
    # The rows face each other with their gates, an n-tap strip runs between
    # their gate bars, and their strips leave outwards.
    set unit_params [list w $p_w l $p_l guard 0 viagate 0]
    set dummy_width [expr {$p_l + 0.94}]       ;# one finger, bounding box
    set row_width [expr {4 * $p_l + 1.81}]     ;# four fingers
    set xa [expr {$p_x + $dummy_width}]
    set xb [expr {$xa + $row_width}]
    foreach {row y contacts} [list p1 $p1_y {topc 1 botc 0} p2 $p2_y {topc 0 botc 1}] {
        draw::device_at ${row}left sky130_fd_pr__pfet_01v8_lvt $p_x $y [list nf 1 {*}$unit_params {*}$contacts]
        draw::device_at ${row}row sky130_fd_pr__pfet_01v8_lvt $xa $y [list nf 4 {*}$unit_params {*}$contacts]
        draw::device_at ${row}right sky130_fd_pr__pfet_01v8_lvt $xb $y [list nf 1 {*}$unit_params {*}$contacts]
    }
    for {set s 0} {$s <= 4} {incr s} {
        set xp($s) [expr {$xa + 0.325 + $s * $p_pitch}]
    }
    set dummy_strips [list [expr {$p_x + 0.325}] [expr {$xa - 0.325}] [expr {$xb + 0.325}] [expr {$xb + $dummy_width - 0.325}]]
    set p1_bottom [expr {$p1_y + 0.31}]
    set p1_strip_top [expr {$p1_y + $p_w + 0.33}]
    set p1_pad0 [expr {$p1_y + $p_w + 0.545}]
    set p1_pad1 [expr {$p1_y + $p_w + 0.715}]
    set p2_top [expr {$p2_y + $p_w + 0.5}]
    set p2_strip_bottom [expr {$p2_y + 0.48}]
    set p2_pad0 [expr {$p2_y + 0.095}]
    set p2_pad1 [expr {$p2_y + 0.265}]
    set y_ntap_mid [expr {$p1_y + $p_w + 1.05}]

    # vp gate bars over each row's active gates, out to the end strips, joined
    # in metal1 across the n-tap strip over the first finger
    foreach {pad0 pad1} [list $p1_pad0 $p1_pad1 $p2_pad0 $p2_pad1] {
        draw::rect li [expr {$xp(0) - 0.085}] $pad0 [expr {$xp(4) + 0.085}] $pad1
    }
    set x_vp_link [expr {$xp(0) + $p_pitch / 2}]
    set y_bar1 [expr {($p1_pad0 + $p1_pad1) / 2}]
    set y_bar2 [expr {($p2_pad0 + $p2_pad1) / 2}]
    apply $contact $x_vp_link $y_bar1 v
    apply $contact $x_vp_link $y_bar2 v
    draw::rect m1 [expr {$x_vp_link - 0.115}] $y_bar1 [expr {$x_vp_link + 0.115}] $y_bar2

    # xp1 is the diode: its drain strips, the lower row's first and the upper
    # row's last, reach onto the bars.
    draw::rect li [expr {$xp(0) - 0.085}] $p1_strip_top [expr {$xp(0) + 0.085}] $p1_pad0
    draw::rect li [expr {$xp(4) - 0.085}] $p2_pad1 [expr {$xp(4) + 0.085}] $p2_strip_bottom

    # dummy gates to their outer strips, on vdd
    lassign $dummy_strips outer_left - - outer_right
    draw::rect li [expr {$outer_left - 0.085}] $p1_strip_top [expr {$outer_left + 0.275}] $p1_pad1
    draw::rect li [expr {$outer_right - 0.275}] $p1_strip_top [expr {$outer_right + 0.085}] $p1_pad1
    draw::rect li [expr {$outer_left - 0.085}] $p2_pad0 [expr {$outer_left + 0.275}] $p2_strip_bottom
    draw::rect li [expr {$outer_right - 0.275}] $p2_pad0 [expr {$outer_right + 0.085}] $p2_strip_bottom

    # strips to the channels
    foreach x [concat $dummy_strips $xp(1) $xp(3)] {
        apply $stub $x $p1_bottom $y_vdd
        apply $stub $x $p2_top $y_vdd_top
    }
    apply $stub $xp(0) $p1_bottom $y_vp
    apply $stub $xp(2) $p1_bottom $y_ibias
    apply $stub $xp(4) $p1_bottom $y_vn
    apply $stub $xp(0) $p2_top $y_vn_top
    apply $stub $xp(2) $p2_top $y_ibias_top

    # n-tap strips under the lower row, between the rows and over the upper
    # one, from the ring's left side to the right dummies, open where metal1
    # of another net crosses
    set row_end [expr {$xb + $dummy_width}]
    foreach {y xs} [list [expr {$p1_bottom - 0.355}] [list $xp(0) $xp(2) $xp(4)] \
            $y_ntap_mid [list $x_vp_link] \
            [expr {$p2_top + 0.355}] [list $xp(0) $xp(2)]] {
        set crossings {}
        foreach x $xs {
            lappend crossings [list [expr {$x - 0.16}] [expr {$x + 0.16}]]
        }
        draw::tap_strip ntap x $y $well_left $row_end $crossings a
    }

    # START-UP PULL-UPS
    # xs9 at the bottom next to vst, xs1 at the top next to vdd. The strips of
    # neighbouring devices are joined in metal1 at alternate ends, and an n-tap
    # strip runs between xs8 and xs4.
    set pullups {xs9 xs8 xs4 xs3 xs2 xs1}
    set count [llength $pullups]
    for {set k 0} {$k < $count} {incr k} {
        set ys($k) [expr {$s_y0 + $k * $s_pitch}]
        draw::device_at [lindex $pullups $k] sky130_fd_pr__pfet_01v8_lvt $s_x $ys($k) \
            {w 0.42 l 20 nf 1 guard 0 topc 1 botc 0 viagate 0}
    }
    set top [expr {$count - 1}]
    set xs_left [expr {$s_x + 0.325}]
    set xs_right [expr {$s_x + 20.615}]
    set x_gates [expr {$s_x + 21.45}]
    for {set k 0} {$k < $top} {incr k} {
        set x [expr {$k % 2 == 0 ? $xs_right : $xs_left}]
        draw::rect m1 [expr {$x - 0.115}] [expr {$ys($k) + 0.31}] [expr {$x + 0.115}] [expr {$ys([expr {$k + 1}]) + 0.73}]
    }
    apply $stub $xs_left [expr {$ys(0) + 0.31}] $y_vst
    apply $stub $xs_left [expr {$ys($top) + 0.73}] $y_vdd_top

    # n-tap strips between xs8 and xs4 and over xs1, out to the ring's right side
    set y_ntap_pull [expr {$ys(1) + 1.6}]
    draw::tap_strip ntap x $y_ntap_pull [expr {$s_x + 0.05}] $well_right \
        [list [list [expr {$xs_left - 0.16}] [expr {$xs_left + 0.16}]] [list [expr {$x_gates - 0.16}] [expr {$x_gates + 0.16}]]] b
    draw::tap_strip ntap x [expr {$ys($top) + 1.6}] [expr {$s_x + 0.05}] $well_right {} b

    # gates to vss, down the right side
    for {set k 0} {$k < $count} {incr k} {
        draw::rect li [expr {$s_x + 20.4}] [expr {$ys($k) + 0.965}] [expr {$x_gates + 0.085}] [expr {$ys($k) + 1.135}]
        apply $contact $x_gates [expr {$ys($k) + 1.05}]
    }
    apply $stub $x_gates [expr {$ys($top) + 1.05}] $y_vss

    # RESISTOR
    # Six segments of 52 um side by side; the outer two are dummies with both
    # ends on vss. The four inner ones run in series from vr (segment 4, left)
    # to vss (segment 1, left).
    draw::device_at xr sky130_fd_pr__res_high_po_0p69 $res_x $res_y {w 0.69 l 52 nx 6 guard 1} 90
    for {set k 0} {$k < 6} {incr k} {
        set yr($k) [expr {$res_y + 1.175 + $k * 1.17}]
    }
    set res_left [expr {$res_x + 1.9125}]
    set res_right [expr {$res_x + 55.9075}]
    set bridge {{x k0 k1} {
        upvar 1 yr yr
        draw::rect m1 [expr {$x - 1.0}] [expr {$yr($k0) - 0.295}] [expr {$x + 1.0}] [expr {$yr($k1) + 0.295}]
    }}
    apply $bridge $res_right 3 4
    apply $bridge $res_left 2 3
    apply $bridge $res_right 1 2
    apply $bridge $res_left 0 1

    # vr to its link
    draw::rect m1 [expr {$x_vr - 0.16}] [expr {$yr(4) - 0.2}] $res_left [expr {$yr(4) + 0.2}]
    draw::via1 $x_vr $yr(4)
    draw::rect m2 [expr {$x_vr - 0.2}] [expr {$yr(4) - 0.2}] [expr {$x_vr + 0.2}] $y_vr

    # vss ends, over the resistor's own tap ring to the outer one
    set ring_left [expr {$res_x + 0.265}]
    set ring_right [expr {$res_x + 57.555}]
    foreach k {0 1 5} {
        draw::rect m1 -0.115 [expr {$yr($k) - 0.2}] $res_left [expr {$yr($k) + 0.2}]
    }
    foreach k {0 5} {
        draw::rect m1 $res_right [expr {$yr($k) - 0.2}] $width [expr {$yr($k) + 0.2}]
    }
    foreach x [list $ring_left $ring_right] {
        foreach k {0 5} {
            draw::rect mcon [expr {$x - 0.085}] [expr {$yr($k) - 0.085}] [expr {$x + 0.085}] [expr {$yr($k) + 0.085}]
        }
    }

    # CHANNEL LINES AND LINKS
    apply $line $y_vr $x_vr [expr {$xn(xn2d) + 4.725}]
    apply $line $y_vss 0 $width
    apply $line $y_vst [expr {$xn(xs5) + 2.435}] [expr {max($xs7_x + 1.435, $xs_left)}]
    apply $line $y_vp $xp(0) [expr {$xs6_x + 1.435}]
    apply $line $y_ibias $x_ibias $xp(2)
    apply $line $y_vdd $well_left $outer_right
    apply $line $y_vn $x_vn $xp(4)
    apply $line $y_ibias_top $x_ibias $xp(2)
    apply $line $y_vn_top $x_vn $xp(0)
    apply $line $y_vdd_top $well_left $xs_left

    # vss line onto the ring at both ends
    foreach x [list 0 $width] {
        draw::via1 $x $y_vss
    }

    # vdd lines onto the left side of the n-tap ring
    foreach y [list $y_vdd $y_vdd_top] {
        apply $contact $well_left $y
        draw::via1 $well_left $y
    }

    # ibias link, up to its pad
    draw::rect m2 [expr {$x_ibias - 0.2}] $y_ibias [expr {$x_ibias + 0.2}] $height

    # vn link on metal3, from the gate bar to the upper channel
    draw::via1 $x_vn $y_vn_bar
    draw::via2 $x_vn $y_vn_bar
    draw::via2 $x_vn $y_vn
    draw::via2 $x_vn $y_vn_top
    draw::rect m3 [expr {$x_vn - 0.2}] [expr {$y_vn_bar - 0.2}] [expr {$x_vn + 0.2}] [expr {$y_vn_top + 0.2}]

    # WELL AND SUBSTRATE TIES
    draw::kit nwell_draw $well_left $well_bottom $well_right $well_top
    set crossings {}
    foreach stub_span $stubs {
        lassign $stub_span x y0 y1
        if {$y0 < $well_bottom + 0.255 && $y1 > $well_bottom - 0.255} {
            lappend crossings [list [expr {$x - 0.16}] [expr {$x + 0.16}]]
        }
    }
    draw::strap_ring $well_left $well_bottom $well_right $well_top [dict create bottom $crossings]

    # the resistor's own ring, open where vr leaves it
    draw::strap_ring [expr {$res_x + 0.265}] [expr {$res_y + 0.265}] [expr {$res_x + 57.555}] [expr {$res_y + 7.935}] \
        [dict create left [list [list [expr {$yr(4) - 0.2}] [expr {$yr(4) + 0.2}]]]]
    draw::kit subconn_guard_draw 0 0 $width $height
    foreach y [list 0 $height] {
        draw::rect mcon 0.3 [expr {$y - 0.085}] [expr {$width - 0.3}] [expr {$y + 0.085}]
        draw::rect m1 -0.115 [expr {$y - 0.115}] [expr {$width + 0.115}] [expr {$y + 0.115}]
    }
    foreach x [list 0 $width] {
        draw::rect mcon [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] [expr {$height - 0.3}]
        draw::rect m1 [expr {$x - 0.115}] -0.115 [expr {$x + 0.115}] [expr {$height + 0.115}]
    }

    # PORT PADS
    # On the top edge, facing the core. The vdd pad sits where the macro's
    # supply riser clears the feedback block.
    set x_vdd 55.455
    set pads [list ibias $x_ibias vss 10.0 vdd $x_vdd]
    draw::rect m2 [expr {$x_vdd - 0.2}] $y_vdd_top [expr {$x_vdd + 0.2}] $height
    draw::via1 10.0 $height 2
    foreach {name x} $pads {
        draw::via2 $x $height 2 2
        draw::rect m3 [expr {$x - 0.6}] [expr {$height - 0.6}] [expr {$x + 0.6}] [expr {$height + 0.6}]
        label $name c m3
        port make
    }

    # PROBED NETS
    foreach {name x y} [list vr 6.0 $y_vr vst [expr {$xn(xs5) + 3.0}] $y_vst] {
        draw::area [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        label $name c m2
    }

    select clear
    box values 0 0 0 0
}

set output [expr {[info exists env(ADFBAMP_BIAS_GDS)] ? $env(ADFBAMP_BIAS_GDS) : "build/layout/adfbamp_bias.gds"}]
drc off
snap internal
draw_adfbamp_bias
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
