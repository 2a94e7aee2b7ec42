source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

namespace eval track {
    variable pitch 2.29            ;# strip pitch of the 2 um fingers
    variable row_h 2.35            ;# ring side to ring side of a finger row
}

# Devices of one row, drawn with their lower diffusion edge on y_base and
# their gates contacted below. Each entry gives the device, its finger width
# and length, the x of its first strip and the nets of its strips from the
# left. Every gate of the row is on gate_net, strips on gate_net are tied to
# the gate bar and strips on ring_net rise to the ring side at y_ring. The
# other strips are returned as {net x}.
proc track::row {devices y_base gate_net ring_net y_ring} {
    set kind [expr {[string match pfet* [lindex $devices 0 1]] ? "pfet" : "nfet"}]
    set y_gate [expr {$y_base - ($kind eq "pfet" ? 0.32 : 0.275)}]
    set others {}
    set gates {}
    foreach device $devices {
        lassign $device name type width length x nets
        set fingers [expr {[llength $nets] - 1}]
        set pitch [expr {$length + 0.29}]
        draw::device_by_gate $name sky130_fd_pr__$type \
            [list w $width l $length nf $fingers guard 0 topc 0 botc 1] \
            [expr {$x + $fingers * $pitch / 2.0}] [expr {$y_base + $width / 2.0}] 1
        for {set k 0} {$k < $fingers} {incr k} {
            lappend gates [expr {$x + ($k + 0.5) * $pitch}]
        }
        set k 0
        foreach net $nets {
            set sx [expr {$x + $k * $pitch}]
            if {$net eq $gate_net} {
                draw::rect m1 [expr {$sx - 0.115}] [expr {$y_gate - 0.115}] [expr {$sx + 0.115}] [expr {$y_base + 0.1}]
                lappend gates $sx
            } elseif {$net eq $ring_net} {
                draw::rect m1 [expr {$sx - 0.115}] [expr {$y_base + $width - 0.05}] [expr {$sx + 0.115}] $y_ring
            } else {
                lappend others [list $net $sx]
            }
            incr k
        }
    }
    set x0 [tcl::mathfunc::min {*}$gates]
    set x1 [tcl::mathfunc::max {*}$gates]
    draw::rect m1 [expr {$x0 - 0.115}] [expr {$y_gate - 0.115}] [expr {$x1 + 0.115}] [expr {$y_gate + 0.115}]
    return $others
}

# A via1 on a gate bar, its metal1 wider than tall to clear the strips above
proc track::gate_via {x y} {
    draw::pad m1 $x $y 0.2 0.16
    draw::pad via1 $x $y 0.13
}

# A strip or gate bar taken up to metal3
proc track::stack {x y {cuts {1 2}}} {
    draw::via1 $x $y
    draw::via2 $x $y {*}$cuts
}

proc track::column {x y0 y1} {
    draw::rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

proc draw_adfbamp_track {} {
    # Coordinates are in um from the cell's origin, which the core places on
    # the upper edge of its vdd track.
    draw::cell adfbamp_track
    draw::frame
    set pitch $track::pitch
    set row_h $track::row_h

    # FLOORPLAN
    # One column of rings, 2 um fingers at the pitch of six in a row. From the
    # bottom: the pfets in an n-tap ring over the pad row, then a p-tap ladder
    # of the clamp's switch, XM94 with its divider XM93, the MOS capacitor and
    # XM97 with its divider XM98. Four metal3 columns carry nmt, nfd, nfp and nfx up from
    # the pfets, each at the x of its strip there.
    set left 1.9                   ;# ring sides
    set right 16.84
    set x0 2.5                     ;# first strip of a full row
    set x_nmt 2.5
    set x_nfd 5.08
    set x_nfp 7.08
    set x_nfx 14.045
    set y_pad 0.9
    set p_bottom 1.9
    set p_base [expr {$p_bottom + 0.8}]
    set p_top [expr {$p_base + 1.65}]
    set p_right 15.0
    set s_bottom [expr {$p_top + 1.4}]
    set s_base [expr {$s_bottom + 0.75}]
    set b_bottom [expr {$s_bottom + $row_h}]
    set c_bottom [expr {$b_bottom + 11 * $row_h}]
    set c_h 9.26                   ;# capacitor finger row
    set a_bottom [expr {$c_bottom + 2 * $c_h}]
    set top [expr {$a_bottom + 9 * $row_h}]
    set y_strip 0.5                ;# strip contacts above the diffusion edge

    # PFETS
    # XM90 and XM92 share their vdd strip and one gate bar on v2, and the
    # diode XM99 shares its vdd strip with XM95. XM96 (lvt) takes out below its
    # gate and gives nfx up its drain, so out and nfx leave on opposite sides.
    set others [track::row {
        {xm90_xm92 pfet_01v8 1 1 2.5 {nmt vdd nfd}}
    } $p_base v2 vdd $p_top]
    lappend others {*}[track::row {
        {xm99_xm95 pfet_01v8 1 2 7.08 {nfp vdd nfc}}
    } $p_base nfp vdd $p_top]
    lappend others {*}[track::row {
        {xm96 pfet_01v8_lvt 1 0.5 13.255 {nfc nfx}}
    } $p_base out vdd $p_top]
    draw::rect m1 11.66 [expr {$p_base + 0.05}] 13.255 [expr {$p_base + 0.95}]
    foreach strip $others {
        lassign $strip net x
        if {$net ne "nfc"} {
            track::stack $x [expr {$p_base + $y_strip}]
        }
    }
    track::stack $x_nfp [expr {$p_base + $y_strip}]
    draw::ring ntap $left $p_bottom $p_right $p_top
    draw::rect nwell [expr {$left - 0.385}] [expr {$p_bottom - 0.385}] \
        [expr {$p_right + 0.385}] [expr {$p_top + 0.385}]

    # SWITCH
    # XM51B mirrors nmt into the gate of XM50B, which passes stage 2's clamp
    # current from v1 to nv.
    set others [track::row {
        {xm51b nfet_01v8 1 1 2.5 {nmt vss}}
        {xm50b nfet_01v8 1 1 8.5 {nv v1}}
    } $s_base nmt vss $b_bottom]
    set y_switch [expr {$s_base + 0.21}]
    track::stack $x_nmt [expr {$s_base + $y_strip}]
    foreach x {8.5 9.79} {
        draw::via1 $x $y_switch
    }
    draw::rect m2 9.59 [expr {$y_switch - 0.2}] 16.6 [expr {$y_switch + 0.2}]
    draw::ring ptap $left $s_bottom $right $b_bottom

    # XM94 AND ITS DIVIDER
    # Eleven rows, ten of six fingers and a middle row with one finger of XM94
    # on each side of XM93's two fingers. The rows are symmetric about XM93, so
    # XM94 and XM93 share one centroid. nmt leaves every row on a metal2 line
    # over its drains.
    set full {vss nmt vss nmt vss nmt vss}
    for {set k 0} {$k < 11} {incr k} {
        set y [expr {$b_bottom + $k * $row_h}]
        set base [expr {$y + 0.75}]
        set gate [expr {$base - 0.275}]
        if {$k == 5} {
            set devices {
                {xm94_5a nfet_01v8 1 2 3.59 {vss nmt}}
                {xm93 nfet_01v8 1 2 7.08 {vss nfx vss}}
                {xm94_5b nfet_01v8 1 2 12.86 {nmt vss}}
            }
            set x_gate 14.005
        } else {
            set devices [list [list xm94_$k nfet_01v8 1 2 $x0 $full]]
            set x_gate 15.095
        }
        set drains {}
        foreach strip [track::row $devices $base nfx vss [expr {$y + $row_h}]] {
            lassign $strip net x
            if {$net eq "nmt"} {
                draw::via1 $x [expr {$base + $y_strip}]
                lappend drains $x
            }
        }
        set line [expr {$base + $y_strip}]
        draw::rect m2 [expr {$x_nmt - 0.39}] [expr {$line - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$drains] + 0.2}] [expr {$line + 0.2}]
        draw::via2 $x_nmt $line
        draw::via1 $x_gate $gate
        draw::rect m2 $x_nfx [expr {$gate - 0.19}] [expr {max($x_gate, $x_nfx) + 0.16}] [expr {$gate + 0.19}]
        draw::via2 $x_nfx $gate
        draw::ring ptap $left $y $right [expr {$y + $row_h}]
        set y_nmt_end $line
    }

    # MOS CAPACITOR
    # Two rows of one 8/10 finger, gates contacted on top and strips tied to
    # the ring side below on li, so that every point of a gate is within 5 um
    # of a tap.
    foreach k {0 1} {
        set y [expr {$c_bottom + $k * $c_h}]
        draw::device_by_gate xmc1_$k sky130_fd_pr__nfet_01v8 {w 8 l 10 nf 1 guard 0 topc 1 botc 0} \
            7.645 [expr {$y + 0.475 + 4.0}] 1
        foreach x {2.5 12.79} {
            draw::rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.6}]
        }
        set gate [expr {$y + 8.75}]
        draw::rect m1 7.645 [expr {$gate - 0.115}] [expr {$x_nfx + 0.16}] [expr {$gate + 0.115}]
        track::stack $x_nfx $gate {2 1}
        draw::ring ptap $left $y $right [expr {$y + $c_h}]
        if {$k == 1} {set y_nfx_end $gate}
    }

    # XM97 AND ITS DIVIDER
    # Nine rows, eight of six fingers and a middle row with one finger of
    # XM97 on each side of XM98's two fingers, with one centroid as above.
    # XM97 is a diode, so its drains are tied to the gate bars.
    set full {vss nfd vss nfd vss nfd vss}
    for {set k 0} {$k < 9} {incr k} {
        set y [expr {$a_bottom + $k * $row_h}]
        set base [expr {$y + 0.75}]
        set gate [expr {$base - 0.275}]
        if {$k == 4} {
            set devices {
                {xm97_4a nfet_01v8 1 2 3.59 {vss nfd}}
                {xm98 nfet_01v8 1 2 7.08 {nfp vss nfp}}
                {xm97_4b nfet_01v8 1 2 12.86 {nfd vss}}
            }
            set x_gate 4.735
        } else {
            set devices [list [list xm97_$k nfet_01v8 1 2 $x0 $full]]
            set x_gate 5.935
        }
        track::row $devices $base nfd vss [expr {$y + $row_h}]
        if {$k == 4} {
            set y_nfp_end [expr {$base + $y_strip}]
            track::stack $x_nfp $y_nfp_end
            draw::via1 11.66 $y_nfp_end
            draw::rect m2 [expr {$x_nfp - 0.2}] [expr {$y_nfp_end - 0.2}] 11.86 [expr {$y_nfp_end + 0.2}]
        }
        draw::via1 $x_gate $gate
        draw::rect m2 [expr {min($x_gate, $x_nfd) - 0.16}] [expr {$gate - 0.19}] \
            [expr {max($x_gate, $x_nfd) + 0.16}] [expr {$gate + 0.19}]
        draw::via2 $x_nfd $gate
        draw::ring ptap $left $y $right [expr {$y + $row_h}]
        set y_nfd_end $gate
    }

    # COLUMNS
    set y_start [expr {$p_base + $y_strip}]
    track::column $x_nmt $y_start $y_nmt_end
    track::column $x_nfd $y_start $y_nfd_end
    track::column $x_nfp $y_start $y_nfp_end
    track::column $x_nfx $y_start $y_nfx_end

    # PADS
    # v2, vdd and out on the bottom edge, over the core's vdd track, nv and v1
    # on the switch row, where the core's metal4 lands
    set p_gate [expr {$p_base - 0.32}]
    foreach {net x} {v2 3.145 out 13.65} {
        track::gate_via $x $p_gate
        draw::rect m2 [expr {$x - 0.2}] [expr {$y_pad - 0.19}] [expr {$x + 0.2}] [expr {$p_gate + 0.2}]
    }
    draw::port_pad v2 2.545 0.5 3.745 1.3
    draw::port_pad out 13.05 0.4 14.25 1.4 {2 2}
    draw::port_pad nv 8.1 [expr {$y_switch - 0.4}] 8.9 [expr {$y_switch + 0.4}] {1 2}
    draw::port_pad v1 16.3 [expr {$y_switch - 0.4}] 16.9 [expr {$y_switch + 0.4}] {1 2}

    set x_vdd 9.37
    draw::rect m1 [expr {$x_vdd - 0.5}] [expr {$y_pad - 0.4}] [expr {$x_vdd + 0.5}] $p_bottom
    draw::via1 $x_vdd $y_pad 2
    draw::via2 $x_vdd $y_pad 2 2
    draw::rect m3 [expr {$x_vdd - 0.6}] 0 [expr {$x_vdd + 0.6}] 1.5
    label vdd c metal3
    port make
    port use power

    set y_vss [expr {$b_bottom + 5.5 * $row_h}]
    draw::area [expr {$right - 0.1}] [expr {$y_vss - 0.2}] [expr {$right + 0.1}] [expr {$y_vss + 0.2}]
    label vss c metal1
    port make
    port use ground

    set ::adfbamp_track_pads [dict create \
        v2 [list 3.145 $y_pad] out [list 13.65 $y_pad] vdd [list $x_vdd $y_pad] \
        nv [list 8.5 $y_switch] v1 [list 16.6 $y_switch] \
        vss [list [list $right $y_vss] [list $right [expr {$c_bottom + $c_h}]] \
            [list $right [expr {$a_bottom + 4.5 * $row_h}]]] \
        size [list [expr {$right + 0.2}] [expr {$top + 0.2}]]]

    select clear
    box values 0 0 0 0
}
