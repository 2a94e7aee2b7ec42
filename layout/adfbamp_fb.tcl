source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

proc draw_adfbamp_fb {} {
    # Coordinates are in um from the nr column (x) and the bottom vss rail (y).
    # Every shape is shifted by (ox, oy) when painted, which puts the lower-left
    # corner of the cell on the origin.
    set ox 15.2
    set oy 0.7

    # FRESH CELL
    set units [units]
    units internal
    set caller [cellname list window]
    draw::cell adfbamp_fb
    draw::frame 1.0 $ox $oy

    # FLOORPLAN
    set yt 1.6                     ;# tail row
    set yp [expr {$yt + 4.95}]     ;# sense pair row
    set ypt [expr {$yp + 3.2}]     ;# top of the p-tap ring
    set ywb [expr {$ypt + 0.8}]    ;# bottom of the n-well ring
    set ys [expr {$ywb + 1.9}]     ;# steering row
    set ym [expr {$ys + 2.8}]      ;# replica row
    set yr [expr {$ym + 2.45}]     ;# mirror row
    set ywt [expr {$yr + 2.0}]     ;# top of the n-well ring
    set ymid [expr {$yt + 1.7}]    ;# tap strip between tail and pair
    set yvf [expr {$yr + 1.35}]    ;# vf bus
    set xpl -14.2                  ;# p-tap ring
    set xpr 11.2
    set xwl -12.2                  ;# n-well ring
    set xwr 5.1
    set xcap 16.61                 ;# MOSCAP
    set ycap [expr {$yr - 1.04}]
    set xres 20.06                 ;# load resistor
    set yres 4.42
    set xleft [expr {$xpl - 1.0}]
    set xright [expr {$xcap + 12.09}]
    set break 0.59                 ;# strip to strip across a diffusion break

    # SENSE PAIR
    # dummy, XM11, XM12, XM12, XM11, dummy, with nr on the middle diffusion
    set pp 2.79
    draw::device_by_gate pair sky130_fd_pr__nfet_01v8_lvt \
        {w 5 l 2.5 nf 6 guard 0 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0} 0 $yp
    for {set j 0} {$j <= 6} {incr j} {set d($j) [expr {($j - 3) * $pp}]}
    for {set i 0} {$i < 6} {incr i} {set g($i) [expr {($i - 2.5) * $pp}]}

    # TAIL
    # The left dummy shares the vss diffusion. The right end of XM13 is ftail,
    # so the right dummy sits on a diffusion of its own.
    set tp 2.29
    set xt -1.44
    for {set j 0} {$j <= 8} {incr j} {set t($j) [expr {$xt + ($j - 4) * $tp}]}
    for {set i 0} {$i < 8} {incr i} {set tg($i) [expr {$xt + ($i - 3.5) * $tp}]}
    set s0 [expr {$t(8) + $break}]
    set s1 [expr {$s0 + $tp}]
    draw::device_by_gate tail sky130_fd_pr__nfet_01v8 \
        {w 2 l 2 nf 8 guard 0 topc 1 botc 0 viagate 0 viadrn 0} $xt $yt
    draw::device_by_gate taildummy sky130_fd_pr__nfet_01v8 \
        {w 2 l 2 nf 1 guard 0 topc 1 botc 0 viagate 0} [expr {$s0 + $tp / 2}] $yt

    # MIRROR
    # dummy, XM16, XM17, XM15 | XM18, XM19, dummy, with the diode drain on x = 0
    set mp 1.29
    for {set j 0} {$j <= 4} {incr j} {set m($j) [expr {($j - 4) * $mp}]}
    for {set j 0} {$j <= 3} {incr j} {set r($j) [expr {$break + $j * $mp}]}
    draw::device_by_gate mirrorleft sky130_fd_pr__pfet_01v8_lvt \
        {w 2 l 1 nf 4 guard 0 topc 0 botc 1 viagate 0 viadrn 0 viasrc 0} $m(2) $yr
    draw::device_by_gate mirrorright sky130_fd_pr__pfet_01v8_lvt \
        {w 2 l 1 nf 3 guard 0 topc 0 botc 1 viagate 0 viadrn 0 viasrc 0} \
        [expr {($r(0) + $r(3)) / 2}] $yr

    # REPLICA
    # dummy, XM14 | XM14B, dummy, with the drain of XM14 under the diode drain
    # and XM14B turned so that its drain (rd) faces it across the break
    set rp 1.29
    set q0 [expr {-2 * $rp}]
    set q1 [expr {-$rp}]
    set u0 $break
    set u1 [expr {$u0 + $rp}]
    set u2 [expr {$u1 + $rp}]
    draw::device_by_gate replica sky130_fd_pr__pfet_01v8 \
        {w 1 l 1 nf 2 guard 0 topc 0 botc 1 viagate 0 viadrn 0} $q1 $ym
    draw::device_by_gate replicalight sky130_fd_pr__pfet_01v8 \
        {w 1 l 1 nf 2 guard 0 topc 0 botc 1 viagate 0 viadrn 0} $u1 $ym

    # STEERING
    # XM34 and XM35 on one lvt diffusion: nr, rd, vss, with nr on the diode's
    # column. Both are end fingers, so they see the same surroundings. The ramp
    # gate is picked up above, the vmid gate below.
    set sp 1.29
    for {set j 0} {$j <= 2} {incr j} {set st($j) [expr {$j * $sp}]}
    for {set i 0} {$i < 2} {incr i} {set sg($i) [expr {($i + 0.5) * $sp}]}
    draw::device_by_gate steering sky130_fd_pr__pfet_01v8_lvt \
        {w 2 l 1 nf 2 guard 0 topc 1 botc 1 viagate 0 viadrn 0 viasrc 0} $st(1) $ys

    # REPLACEMENT CURRENT
    # XM36 and XM37 on one lvt diffusion left of the sense pair: pr, pt, vdd,
    # both gates picked up above. XM38 lies under them with its pt strip on
    # the right. XM39 stands in the well over the pr strip, and XM40 beside the
    # steering row, so that its nr strip is 0.86 um from the nr column.
    set n(0) -11.53
    for {set j 1} {$j <= 2} {incr j} {set n($j) [expr {$n(0) + $j * $sp}]}
    for {set i 0} {$i < 2} {incr i} {set ng($i) [expr {$n(0) + ($i + 0.5) * $sp}]}
    set yn [expr {$ypt - 2.37}]
    set ync [expr {$yn + 1.275}]              ;# gate contacts of the pair
    draw::device_by_gate replacementpair sky130_fd_pr__nfet_01v8_lvt \
        {w 2 l 1 nf 2 guard 0 topc 1 botc 0 viagate 0} $n(1) $yn
    set x38 -11.355
    set y38 [expr {$ymid + 1.7}]
    set x38d [expr {$x38 + 2.145}]            ;# pt strip
    draw::device_by_gate xm38 sky130_fd_pr__nfet_01v8 \
        {w 1 l 4 nf 1 guard 0 topc 0 botc 1 viagate 0} $x38 $y38
    set ypr [expr {$ys + 1.42}]               ;# gate contacts of the mirror
    set x39 [expr {$n(0) + 1.145}]
    set y39 [expr {$ypr - 0.82}]
    set x40 [expr {-0.86 - 1.145}]
    set y40 $ys
    draw::device_by_gate xm39 sky130_fd_pr__pfet_01v8_lvt \
        {w 1 l 2 nf 1 guard 0 topc 1 botc 0 viagate 0} $x39 $y39
    draw::device_by_gate xm40 sky130_fd_pr__pfet_01v8_lvt \
        {w 2.2 l 2 nf 1 guard 0 topc 1 botc 0 viagate 0} $x40 $y40

    # MOSCAP
    set cp 10.29
    set c0 [expr {$xcap - $cp}]
    set c1 $xcap
    set c2 [expr {$xcap + $cp}]
    draw::device_by_gate moscap sky130_fd_pr__nfet_01v8 \
        {w 5.5 l 10 nf 2 guard 1 topc 1 botc 0} $xcap $ycap

    # LOAD RESISTOR
    # Seven stripes, turned so that the vf head is at the top left. Magic
    # extracts the bends a little short, so 7 x 6.86 um reads as 47.96 um.
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 load \
        w 0.69 l 6.86 nx 7 snake 1 guard 1
    select cell load
    rotate 90
    set whole [box values]
    move to [expr {round(($xres + $ox) * 200) - ([lindex $whole 2] - [lindex $whole 0]) / 2}]i \
        [expr {round(($yres + $oy) * 200) - ([lindex $whole 3] - [lindex $whole 1]) / 2}]i
    select clear
    set headx [expr {$xres - 5.03}]
    set heady [expr {$yres + 3.51}]
    set footx [expr {$xres + 5.03}]
    set footy [expr {$yres - 3.51}]

    # WELL AND SUBSTRATE TIES
    draw::kit subconn_guard_draw $xpl 0 $xpr $ypt
    draw::kit subconn_draw $xpl [expr {$ymid - 0.085}] $xpr [expr {$ymid + 0.085}]
    draw::kit nwell_draw $xwl $ywb $xwr $ywt
    draw::rect locali [expr {$xres + 2.44}] [expr {$yres + 4.3}] [expr {$xres + 2.74}] [expr {$ycap - 3.15}]

    # Straps on metal1. The bottom sides of the p-tap ring and the resistor's
    # ring lie under the vss rail. The strip between tail and pair opens
    # where vbn and the ftail columns cross it.
    set columns {}
    foreach x [list $n(0) $n(2) $d(0) $d(1) $d(5) $d(6)] {
        lappend columns [list [expr {$x - 0.115}] [expr {$x + 0.115}]]
    }
    lappend columns {-0.1 0.1}
    draw::strap x $ypt [expr {$xpl - 0.115}] [expr {$xpr + 0.115}] $columns
    draw::strap y $xpl -0.115 [expr {$ypt + 0.115}] [list [list [expr {$yt + 1.16}] [expr {$yt + 1.39}]]] 0.415
    draw::strap y $xpr -0.115 [expr {$ypt + 0.115}] {} 0.415
    set columns [list [list [expr {$x38 - 0.2}] [expr {$x38 + 0.2}]]]
    foreach x [list $t(2) $d(2) $t(4) $t(8)] {
        lappend columns [list [expr {$x - 0.18}] [expr {$x + 0.18}]]
    }
    lappend columns [list [expr {$d(4) - 0.18}] [expr {$t(6) + 0.18}]]
    draw::strap x $ymid $xpl $xpr $columns 0.3

    # The generators' rings, on the centre lines they draw for these sizes
    set vf_column [list [list [expr {$c1 - 0.115}] [expr {$c1 + 0.115}]]]
    set res_left [expr {$xres - 6.675}]
    set res_right [expr {$xres + 6.675}]
    set res_top [expr {$yres + 4.42}]
    draw::strap x $res_top [expr {$res_left - 0.115}] [expr {$res_right + 0.115}] $vf_column
    draw::strap y $res_left -0.115 [expr {$res_top + 0.115}] {} 0.415
    draw::strap y $res_right -0.115 [expr {$res_top + 0.115}] {} 0.415
    draw::strap_ring [expr {$xcap - 10.86}] [expr {$ycap - 3.225}] [expr {$xcap + 10.86}] [expr {$ycap + 3.535}] \
        [dict create bottom $vf_column right [list [list [expr {$ycap + 2.91}] [expr {$ycap + 3.14}]]]]

    # vss rail over the p-tap ring and the resistor ring
    draw::rect metal1 [expr {$xpl - 0.115}] -0.3 [expr {$xres + 6.8}] 0.115
    draw::kit mcon_draw [expr {$xpl + 0.3}] -0.085 [expr {$xpr - 0.3}] 0.085
    draw::kit mcon_draw [expr {$xres - 6.3}] -0.085 [expr {$xres + 6.3}] 0.085

    # vdd rails over the n-well ring, open where pr, nr and the steering row's
    # vss column cross its bottom side
    draw::rect metal1 [expr {$xwl - 0.115}] [expr {$ywt - 0.115}] [expr {$xwr + 0.115}] [expr {$ywt + 0.3}]
    draw::rect metal1 [expr {$xwl - 0.115}] [expr {$ywb - 0.115}] [expr {$xwl + 0.115}] [expr {$ywt + 0.3}]
    draw::rect metal1 [expr {$xwr - 0.115}] [expr {$ywb - 0.115}] [expr {$xwr + 0.115}] [expr {$ywt + 0.3}]
    foreach {x0 x1} [list [expr {$xwl - 0.115}] [expr {$n(0) - 0.255}] [expr {$n(0) + 0.255}] -0.4 \
            0.4 [expr {$st(2) - 0.255}] [expr {$st(2) + 0.255}] 8.6] {
        draw::rect metal1 $x0 [expr {$ywb - 0.115}] $x1 [expr {$ywb + 0.115}]
    }
    draw::kit mcon_draw [expr {$xwl + 0.3}] [expr {$ywt - 0.085}] [expr {$xwr - 0.3}] [expr {$ywt + 0.085}]
    draw::kit mcon_draw [expr {$xwl - 0.085}] [expr {$ywb + 0.3}] [expr {$xwl + 0.085}] [expr {$ywt - 0.3}]
    draw::kit mcon_draw [expr {$xwr - 0.085}] [expr {$ywb + 0.3}] [expr {$xwr + 0.085}] [expr {$ywt - 0.3}]
    foreach {x0 x1} [list [expr {$n(0) + 0.32}] -0.6 0.6 [expr {$st(2) - 0.32}] \
            [expr {$st(2) + 0.32}] [expr {$xwr - 0.3}]] {
        draw::kit mcon_draw $x0 [expr {$ywb - 0.085}] $x1 [expr {$ywb + 0.085}]
    }

    # STRIP CONTACTS
    # The pair, the mirror, the steering row, the replica drains and the ftail
    # side of the tail come without metal1 from the generators, so that no
    # metal runs beside the gates. Each strip gets a short contact where its
    # wire leaves, except the steering row's nr strip, which the nr column
    # crosses whole.
    foreach x [list $d(0) $d(1) $d(3) $d(5) $d(6)] {
        draw::strip $x [expr {$yp + 2.1}] [expr {$yp + 2.38}]
    }
    foreach x [list $d(2) $d(4)] {
        draw::strip $x [expr {$yp - 2.38}] [expr {$yp - 2.1}]
    }
    foreach x [list $t(2) $t(4) $t(6) $t(8)] {
        draw::strip $x [expr {$yt + 0.6}] [expr {$yt + 0.88}]
    }
    draw::strip $t(0) [expr {$yt - 0.88}] [expr {$yt - 0.6}]
    foreach x [list $m(0) $m(1) $m(2) $m(3) $r(0) $r(1) $r(2) $r(3)] {
        draw::strip $x [expr {$yr + 0.6}] [expr {$yr + 0.88}]
    }
    foreach x [list $q0 $u2] {
        draw::strip $x [expr {$ym - 0.38}] [expr {$ym + 0.38}]
    }
    draw::strip 0 [expr {$ym - 0.38}] [expr {$ym + 0.38}]
    draw::strip $u0 [expr {$ym - 0.3}] [expr {$ym + 0.3}]
    draw::strip $st(0) [expr {$ys - 0.88}] [expr {$ys + 0.88}]
    draw::strip $st(2) [expr {$ys - 0.88}] [expr {$ys - 0.6}]
    draw::strip $st(1) [expr {$ys + 0.6}] [expr {$ys + 0.88}]
    foreach x [list $m(3) $r(2)] {
        draw::strip $x [expr {$yr - 0.88}] [expr {$yr - 0.6}]
    }

    # DUMMY GATES
    # each tied to its outer diffusion through local interconnect
    draw::rect locali [expr {$d(0) - 0.085}] [expr {$yp + 2.4}] [expr {$d(0) + 0.5}] [expr {$yp + 2.86}]
    draw::rect locali [expr {$d(6) - 0.5}] [expr {$yp + 2.4}] [expr {$d(6) + 0.085}] [expr {$yp + 2.86}]
    draw::rect locali [expr {$t(0) - 0.085}] [expr {$yt + 0.9}] [expr {$t(0) + 0.5}] [expr {$yt + 1.36}]
    draw::rect locali [expr {$s1 - 0.5}] [expr {$yt + 0.9}] [expr {$s1 + 0.085}] [expr {$yt + 1.36}]
    draw::rect locali [expr {$m(0) - 0.085}] [expr {$yr - 1.405}] [expr {$m(0) + 0.3}] [expr {$yr - 0.9}]
    draw::rect locali [expr {$r(3) - 0.3}] [expr {$yr - 1.405}] [expr {$r(3) + 0.085}] [expr {$yr - 0.9}]
    draw::rect locali [expr {$q0 - 0.085}] [expr {$ym - 0.905}] [expr {$q0 + 0.4}] [expr {$ym - 0.4}]
    draw::rect locali [expr {$u2 - 0.4}] [expr {$ym - 0.905}] [expr {$u2 + 0.085}] [expr {$ym - 0.4}]

    # VDD
    foreach x [list $d(0) $d(1) $d(5) $d(6)] {
        draw::rect metal1 [expr {$x - 0.115}] [expr {$yp + 2.1}] [expr {$x + 0.115}] $ywb
    }
    # The replica's sources reach the mirror's vdd strips above it.
    draw::rect metal1 [expr {$q0 - 0.115}] [expr {$ym + 0.1}] [expr {$q1 + 0.115}] [expr {$ym + 0.38}]
    draw::rect metal1 [expr {$u1 - 0.115}] [expr {$ym + 0.1}] [expr {$u2 + 0.115}] [expr {$ym + 0.38}]
    foreach x [list $q1 $u2] {
        draw::rect metal1 [expr {$x - 0.115}] [expr {$ym + 0.1}] [expr {$x + 0.115}] [expr {$yr - 0.6}]
    }
    foreach {strip y} [list [expr {$x39 + 1.145}] [expr {$y39 - 0.3}] [expr {$x40 - 1.145}] [expr {$y40 - 0.9}]] {
        draw::rect metal1 [expr {$strip - 0.115}] $ywb [expr {$strip + 0.115}] $y
    }
    draw::rect metal1 [expr {$n(2) - 0.115}] [expr {$yn + 0.8}] [expr {$n(2) + 0.115}] $ywb
    foreach x [list $m(0) $m(1) $m(3) $r(0) $r(2) $r(3)] {
        draw::rect metal1 [expr {$x - 0.115}] [expr {$yr + 0.6}] [expr {$x + 0.115}] $ywt
    }

    # VSS
    foreach x [list $t(0) $t(1) $t(3) $t(5) $t(7) $s0 $s1] {
        draw::rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$yt - 0.6}]
    }
    draw::rect metal1 [expr {$st(2) - 0.115}] $ypt [expr {$st(2) + 0.115}] [expr {$ys - 0.6}]
    draw::rect metal1 $xpl [expr {$y38 - 0.15}] [expr {$x38 - 2.145}] [expr {$y38 + 0.15}]
    draw::kit mcon_draw [expr {$footx - 0.7}] [expr {$footy - 0.085}] [expr {$footx + 0.7}] [expr {$footy + 0.085}]
    draw::rect metal1 [expr {$footx - 0.76}] -0.3 [expr {$footx + 0.76}] [expr {$footy + 0.2}]

    # NR
    # XM12 drain straight up to the replica drain, then local interconnect up
    # to the gate bar of the mirror, which also takes the diode drain
    draw::rect metal1 -0.1 [expr {$yp + 2.1}] 0.1 [expr {$ym + 0.1}]
    draw::rect locali -0.085 [expr {$ym + 0.4}] 0.085 [expr {$yr - 0.9}]
    draw::rect locali [expr {$m(1) + 0.145}] [expr {$yr - 1.405}] [expr {$r(2) - 0.145}] [expr {$yr - 1.235}]

    # FTAIL
    # The bar is on metal2 below the tap strip, so that the strip's strap
    # only opens at the columns. d(4) and t(6) are 0.35 um apart and share a
    # via.
    set yftail [expr {$yt + 1.4}]
    foreach x [list $d(2) $d(4)] {
        draw::rect metal1 [expr {$x - 0.115}] [expr {$yftail - 0.2}] [expr {$x + 0.115}] [expr {$yp - 2.1}]
    }
    foreach x [list $t(2) $t(4) $t(6) $t(8)] {
        draw::rect metal1 [expr {$x - 0.115}] [expr {$yt + 0.6}] [expr {$x + 0.115}] [expr {$yftail + 0.2}]
    }
    draw::rect metal1 [expr {$d(4) - 0.115}] [expr {$yftail - 0.2}] [expr {$t(6) + 0.115}] [expr {$yftail + 0.2}]
    foreach x [list $t(2) $d(2) $t(4) $t(6) $t(8)] {
        draw::contact via1 $x $yftail
    }
    draw::rect metal2 [expr {$t(2) - 0.13}] [expr {$yftail - 0.18}] [expr {$t(8) + 0.13}] [expr {$yftail + 0.18}]

    # VF
    foreach x [list $m(2) $r(1)] {
        draw::rect metal1 [expr {$x - 0.115}] [expr {$yr + 0.6}] [expr {$x + 0.115}] [expr {$yvf + 0.13}]
    }
    foreach x [list $m(2) $r(1) $c0 $c1 $c2] {
        draw::contact via1 $x $yvf
    }
    draw::rect metal2 [expr {$m(2) - 0.13}] [expr {$yvf - 0.18}] [expr {$c2 + 0.13}] [expr {$yvf + 0.18}]
    draw::kit mcon_draw [expr {$headx - 0.7}] [expr {$heady - 0.085}] [expr {$headx + 0.7}] [expr {$heady + 0.085}]
    draw::rect metal1 [expr {$headx - 0.76}] [expr {$heady - 0.2}] [expr {$c1 + 0.115}] [expr {$heady + 0.2}]
    draw::rect metal1 [expr {$c1 - 0.115}] [expr {$heady - 0.2}] [expr {$c1 + 0.115}] [expr {$ycap - 2.6}]

    # VBN
    draw::rect locali [expr {$tg(1) - 1.0}] [expr {$yt + 1.19}] [expr {$tg(7) + 1.0}] [expr {$yt + 1.36}]
    draw::contact mcon $tg(1) [expr {$yt + 1.275}]
    draw::rect metal1 [expr {$xleft + 0.35}] [expr {$yt + 1.16}] [expr {$tg(1) + 0.145}] [expr {$yt + 1.39}]
    draw::contact via1 [expr {$xleft + 0.5}] [expr {$yt + 1.275}]
    draw::rect metal2 [expr {$xleft + 0.37}] 1.1 [expr {$xleft + 0.63}] [expr {$yt + 1.405}]
    draw::via2 [expr {$xleft + 0.5}] 1.4 1 2

    # INP
    foreach i {2 3} {draw::contact mcon $g($i) [expr {$yp - 2.775}]}
    draw::rect metal1 [expr {$g(2) - 0.145}] [expr {$yp - 2.89}] [expr {$g(3) + 0.145}] [expr {$yp - 2.66}]
    draw::contact via1 $g(2) [expr {$yp - 2.775}]
    draw::rect metal2 [expr {$xleft + 0.25}] [expr {$yp - 2.955}] [expr {$g(2) + 0.13}] [expr {$yp - 2.595}]
    draw::via2 [expr {$xleft + 0.5}] [expr {$yp - 2.775}] 1 2

    # OUT
    foreach i {1 4} {
        draw::contact mcon $g($i) [expr {$yp + 2.775}]
        draw::contact via1 $g($i) [expr {$yp + 2.775}]
    }
    draw::rect metal2 [expr {$xleft + 0.25}] [expr {$yp + 2.595}] [expr {$g(4) + 0.13}] [expr {$yp + 2.955}]
    draw::via2 [expr {$xleft + 0.5}] [expr {$yp + 2.775}] 2 2

    # V2
    # up over the gate of the left mirror dummy, which is tied to vdd
    set xv2 [expr {($m(0) + $m(1)) / 2}]
    set yg [expr {$ym - 0.82}]
    draw::rect locali [expr {$q1 / 2 - 0.3}] [expr {$yg - 0.085}] [expr {$u1 - $rp / 2 + 0.3}] [expr {$yg + 0.085}]
    draw::contact mcon [expr {$q1 / 2}] $yg
    draw::contact via1 [expr {$q1 / 2}] $yg
    draw::rect metal2 [expr {$xv2 - 0.15}] [expr {$yg - 0.18}] [expr {$q1 / 2 + 0.13}] [expr {$yg + 0.18}]
    draw::rect metal2 [expr {$xv2 - 0.15}] [expr {$yg - 0.18}] [expr {$xv2 + 0.15}] [expr {$ywt + 0.55}]

    # RD
    set x $st(1)
    draw::rect metal1 [expr {$x - 0.115}] [expr {$ys + 0.6}] [expr {$x + 0.115}] [expr {$ym + 0.3}]
    draw::rect metal1 [expr {$u0 - 0.115}] [expr {$ym - 0.05}] [expr {$x + 0.115}] [expr {$ym + 0.3}]

    # NR FROM XM40
    draw::rect metal1 [expr {$x40 + 1.145 - 0.115}] [expr {$ys - 0.15}] 0.1 [expr {$ys + 0.15}]

    # PR
    # XM36's drain rises straight through both rings to the diode XM39, whose
    # gate bar also takes the gate of XM40
    draw::rect metal1 [expr {$n(0) - 0.115}] [expr {$yn + 0.8}] [expr {$n(0) + 0.115}] [expr {$ypr + 0.15}]
    draw::rect metal1 [expr {$n(0) - 0.115}] [expr {$ypr - 0.15}] [expr {$x40 + 0.2}] [expr {$ypr + 0.15}]
    foreach x [list $x39 $x40] {draw::contact mcon $x $ypr}

    # PT
    draw::rect metal1 [expr {$x38d - 0.115}] [expr {$y38 + 0.3}] [expr {$x38d + 0.115}] [expr {$y38 + 0.85}]
    draw::rect metal1 [expr {$n(1) - 0.115}] [expr {$y38 + 0.55}] [expr {$x38d + 0.115}] [expr {$y38 + 0.85}]
    draw::rect metal1 [expr {$n(1) - 0.115}] [expr {$y38 + 0.55}] [expr {$n(1) + 0.115}] [expr {$yn - 0.8}]

    # VBN TO XM38
    # up from the vbn line through the tap strip to the bottom gate contact
    set y [expr {$y38 - 0.775}]
    draw::contact mcon $x38 $y
    draw::rect metal1 [expr {$x38 - 0.2}] [expr {$yt + 1.16}] [expr {$x38 + 0.2}] [expr {$y + 0.145}]

    # VMID AND RAMP
    # On metal2 out of the well, then on metal3 to the right edge. The metal3
    # tracks also run left over the well and drop to the replacement pair.
    # ramp drops left of vmid, so that neither drop crosses the other track.
    set xexit 5.4
    foreach {net y finger} [list vmid [expr {$ys - 1.32}] 1 ramp [expr {$ys + 1.32}] 0] {
        draw::contact mcon $sg($finger) $y
        draw::contact via1 $sg($finger) $y
        draw::rect metal2 [expr {$sg($finger) - 0.13}] [expr {$y - 0.15}] [expr {$xexit + 0.2}] [expr {$y + 0.15}]
        draw::via2 $xexit $y
        set x $ng($finger)
        draw::contact mcon $x $ync
        draw::contact via1 $x $ync
        draw::via2 $x $ync
        draw::rect metal3 [expr {$x - 0.3}] [expr {$ync - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        draw::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] $xright [expr {$y + 0.3}]
        set ypad($net) $y
    }
    draw::via2 $xv2 [expr {$ywt + 0.4}] 1 2

    # V1
    draw::rect metal1 [expr {$c1 - 0.165}] [expr {$ycap + 2.91}] [expr {$c1 + 0.165}] [expr {$ycap + 3.14}]
    draw::rect metal1 [expr {$c2 - 0.165}] [expr {$ycap + 2.91}] [expr {$xright - 0.5}] [expr {$ycap + 3.14}]
    draw::contact via1 [expr {$xright - 0.7}] [expr {$ycap + 3.025}]
    draw::rect metal2 [expr {$xright - 0.83}] [expr {$ycap + 2.845}] [expr {$xright - 0.25}] [expr {$ycap + 3.205}]
    draw::via2 [expr {$xright - 0.5}] [expr {$ycap + 3.025}] 1 2

    # VDD AND VSS
    draw::via1 1.2 [expr {$ywt + 0.2}] 2
    draw::via2 1.2 [expr {$ywt + 0.4}] 2 2
    draw::via1 0.2 -0.2 2
    draw::via2 0.2 -0.2 2 2

    # PORT PADS
    set pads [list \
        vdd [list 0.7 [expr {$ywt - 0.1}] 1.7 [expr {$ywt + 0.9}]] \
        vss [list -0.2 -0.7 0.8 0.3] \
        out [list $xleft [expr {$yp + 2.275}] $xpl [expr {$yp + 3.275}]] \
        inp [list $xleft [expr {$yp - 3.275}] $xpl [expr {$yp - 2.275}]] \
        v2 [list [expr {$xv2 - 0.5}] [expr {$ywt - 0.1}] [expr {$xv2 + 0.5}] [expr {$ywt + 0.9}]] \
        v1 [list [expr {$xright - 1.0}] [expr {$ycap + 2.525}] $xright [expr {$ycap + 3.525}]] \
        vbn [list $xleft 0.9 $xpl 1.9] \
        ramp [list [expr {$xright - 1.0}] [expr {$ypad(ramp) - 0.5}] $xright [expr {$ypad(ramp) + 0.5}]] \
        vmid [list [expr {$xright - 1.0}] [expr {$ypad(vmid) - 0.5}] $xright [expr {$ypad(vmid) + 0.5}]]]
    set ::adfbamp_fb_pads [dict create]
    foreach {name place} $pads {
        draw::rect metal3 {*}$place
        label $name c metal3
        port make
        lassign $place x0 y0 x1 y1
        dict set ::adfbamp_fb_pads $name [list [expr {($x0 + $x1) / 2 + $ox}] [expr {($y0 + $y1) / 2 + $oy}]]
        if {$name eq "vdd"} {port use power}
        if {$name eq "vss"} {port use ground}
    }

    # INTERNAL NET NAMES
    # The nr and vf shapes are also kept in ::adfbamp_fb_probes (um, from the
    # cell origin), so that the core can label the same nets in its top cell.
    set ::adfbamp_fb_probes [dict create]
    foreach {name layer place} [list \
            nr metal1 [list -0.1 [expr {$ywb + 0.2}] 0.1 [expr {$ywb + 0.4}]] \
            vf metal2 [list 5.0 [expr {$yvf - 0.1}] 5.4 [expr {$yvf + 0.1}]] \
            ftail metal2 [list 0 [expr {$yftail - 0.1}] 0.4 [expr {$yftail + 0.1}]] \
            rd metal1 [list [expr {$st(1) - 0.1}] [expr {$ys + 1.6}] [expr {$st(1) + 0.1}] [expr {$ys + 1.9}]] \
            pr metal1 [list -6.0 [expr {$ypr - 0.1}] -5.6 [expr {$ypr + 0.1}]] \
            pt metal1 [list [expr {$x38d - 0.6}] [expr {$y38 + 0.6}] [expr {$x38d - 0.2}] [expr {$y38 + 0.8}]]] {
        draw::area {*}$place
        label $name c $layer
        lassign $place x0 y0 x1 y1
        dict set ::adfbamp_fb_probes $name [list $layer [expr {$x0 + $ox}] [expr {$y0 + $oy}] \
            [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    }

    select clear
    if {$caller ni {adfbamp_fb (UNNAMED) ""}} {
        load $caller
    }
    units {*}$units
    return adfbamp_fb
}
