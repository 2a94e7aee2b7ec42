source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

# Devices of a row, left to right: name, device, finger width, length,
# fingers, strip nets, gate net. Strips of neighbours 1.2 um apart on the
# same net are joined across the break, and a strip on the gate net is tied
# to the gate bar.
namespace eval range {
    variable local {down up mid1}
}

proc range::layout_row {devices x0} {
    set row {}
    set x $x0
    set previous ""
    foreach device $devices {
        lassign $device name kind w l nf strips gate
        set pitch [expr {$l + 0.29}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + $k * $pitch}]}
        set gates {}
        for {set f 0} {$f < $nf} {incr f} {lappend gates [expr {$x + ($f + 0.5) * $pitch}]}
        lappend row [dict create name $name kind $kind w $w l $l nf $nf strips $strips \
            gate $gate xs $xs gates $gates]
        set x [expr {[lindex $xs end] + 1.2}]
    }
    return $row
}

# Connections of a row to its tracks: {net side x y_from}
proc range::connections {row ring_net} {
    variable local
    set result {}
    set n [llength $row]
    for {set i 0} {$i < $n} {incr i} {
        set device [lindex $row $i]
        dict with device {}
        foreach net $strips sx $xs {
            if {$net eq $ring_net || $net eq $gate || $net in $local} continue
            lappend result [list $net above $sx]
        }
        if {$gate ni $local} {
            lappend result [list $gate below [lindex $gates 0]]
        }
    }
    return $result
}

# Left-edge packing of the nets of one side into tracks; returns net -> track
proc range::pack {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set tracks [dict create]
    foreach span $order {
        lassign $span net x0 x1
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $x0} {set placed $t; break}
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $x1
        } else {
            lset ends $placed $x1
        }
        dict set tracks $net $placed
    }
    return [list $tracks [llength $ends]]
}

proc range::spans {connections side columns} {
    set spans [dict create]
    foreach connection $connections {
        lassign $connection net s x
        if {$s ne $side} continue
        dict lappend spans $net $x
    }
    set result {}
    dict for {net xs} $spans {
        if {[dict exists $columns $net]} {lappend xs [dict get $columns $net]}
        lappend result [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $result
}

# Devices, tracks and ring of one row. The row's channel bottom is y_base.
proc range::draw_row {row ring_net tap y_base tracks_above n_above tracks_below n_below columns} {
    set w_max 0
    set gpc [expr {$tap eq "ntap" ? 0.32 : 0.275}]
    foreach device $row {set w_max [expr {max($w_max, [dict get $device w])}]}
    set y_gate [expr {$y_base - $gpc}]
    set y_above [expr {$y_base + $w_max + 0.55}]
    set y_below [expr {$y_gate - 0.55}]
    set connections [connections $row $ring_net]
    set ring_top [expr {$y_above + 0.6 * ($n_above - 1) + 0.6}]
    set ring_bottom [expr {$y_below - 0.6 * ($n_below - 1) - 0.6}]

    set previous ""
    foreach device $row {
        dict with device {}
        set pitch [expr {$l + 0.29}]
        set xc [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        draw::device_by_gate $name sky130_fd_pr__$kind \
            [list w $w l $l nf $nf guard 0 topc 0 botc 1] $xc [expr {$y_base + $w / 2.0}] 1

        # gate bar, reaching any strip on the gate net
        set bar_x0 [lindex $gates 0]
        set bar_x1 [lindex $gates end]
        foreach net $strips sx $xs {
            if {$net ne $gate} continue
            set bar_x0 [expr {min($bar_x0, $sx)}]
            set bar_x1 [expr {max($bar_x1, $sx)}]
            draw::rect m1 [expr {$sx - 0.115}] $y_gate [expr {$sx + 0.115}] [expr {$y_base + 0.1}]
        }
        draw::rect m1 [expr {$bar_x0 - 0.115}] [expr {$y_gate - 0.115}] \
            [expr {$bar_x1 + 0.115}] [expr {$y_gate + 0.115}]

        # strips on the ring's net up to its top side
        foreach net $strips sx $xs {
            if {$net ne $ring_net} continue
            draw::rect m1 [expr {$sx - 0.115}] [expr {$y_base + $w - 0.05}] [expr {$sx + 0.115}] $ring_top
        }

        # across the break to the previous device
        if {$previous ne ""} {
            set net [lindex [dict get $previous strips] end]
            if {$net eq [lindex $strips 0] && $net ne $ring_net} {
                set top [expr {$y_base + min($w, [dict get $previous w]) - 0.05}]
                draw::rect m1 [lindex [dict get $previous xs] end] [expr {$y_base + 0.05}] \
                    [lindex $xs 0] $top
            }
        }
        set previous $device
    }

    # tracks, with a via1 at every connection and a via2 at the net's column
    set reach [dict create]
    foreach connection $connections {
        lassign $connection net side x
        if {$side eq "above"} {
            set y [expr {$y_above + 0.6 * [dict get $tracks_above $net]}]
            set w [dict get [lindex $row [device_at $row $x]] w]
            draw::rect m1 [expr {$x - 0.115}] [expr {$y_base + $w - 0.05}] [expr {$x + 0.115}] $y
        } else {
            set y [expr {$y_below - 0.6 * [dict get $tracks_below $net]}]
            draw::rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y_gate
        }
        draw::via1 $x $y
        dict lappend reach [list $net $y] $x
    }
    set ys {}
    dict for {key xs} $reach {
        lassign $key net y
        if {[dict exists $columns $net]} {
            set column [dict get $columns $net]
            lappend xs $column
            draw::via2 $column $y
            dict lappend ys $net $y
        }
        draw::rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }
    return [list $ring_bottom $ring_top $ys]
}

proc range::device_at {row x} {
    set i 0
    foreach device $row {
        set xs [dict get $device xs]
        if {$x >= [lindex $xs 0] - 0.01 && $x <= [lindex $xs end] + 0.01} {return $i}
        incr i
    }
    error "no device at $x"
}

proc draw_adfbamp_range {} {
    draw::cell adfbamp_range
    draw::frame

    # ROWS
    # XM55, the ramp capacitor and XM44 are drawn as parallel fingers that add
    # up to the schematic's widths, and the heavy-side clamp XM54 as its one
    # 0.42/1 finger.
    set row_n [range::layout_row {
        {xm55 nfet_01v8_lvt 2.5 0.5 4 {vdd ramp vdd ramp vdd} vmid}
        {xm51 nfet_01v8 0.42 0.5 1 {ramp down} hb}
        {xm52 nfet_01v8 0.5 8 1 {down vss} vbn}
        {xm47 nfet_01v8 0.5 8 1 {vss bp} vbn}
        {xm46 nfet_01v8 0.8 4 1 {vss vmid} vbn}
        {xm41 nfet_01v8 0.5 4 1 {vss heavy} vbn}
        {xm42 nfet_01v8 0.42 0.5 1 {vss hb} heavy}
    } 2.2]
    set row_p [range::layout_row {
        {xm54 pfet_01v8_lvt 0.42 1 1 {ramp vss} vmid}
        {xm50 pfet_01v8 0.42 0.5 1 {ramp up} hb}
        {xm49 pfet_01v8 1 2 1 {up vdd} bp}
        {xm48 pfet_01v8 1 2 1 {vdd bp} bp}
        {xm45 pfet_01v8_lvt 1.33 0.5 1 {vmid mid1} vmid}
        {xm44 pfet_01v8_lvt 2 1 2 {mid1 vdd mid1} mid1}
        {xm43 pfet_01v8 0.84 0.5 1 {vdd hb} heavy}
    } 2.2]
    set p_right [expr {[lindex [dict get [lindex $row_p end] xs] end] + 0.6}]
    set row_c [range::layout_row {
        {xm53 nfet_01v8_lvt 6 10 2 {vss vss vss} ramp}
    } [expr {$p_right + 2.0}]]

    # COLUMNS
    # One metal3 column a net, beside one of its connections
    set strip_x [dict create]
    foreach row [list $row_n $row_p $row_c] {
        foreach device $row {
            dict set strip_x [dict get $device name] [dict get $device xs]
            dict set strip_x [dict get $device name]_gate [dict get $device gates]
        }
    }
    proc range::offset {table name index offset} {
        expr {[lindex [dict get $table $name] $index] + $offset}
    }
    set columns [dict create \
        vmid [range::offset $strip_x xm55_gate 0 -1.0] \
        ramp [range::offset $strip_x xm55 1 0] \
        hb [range::offset $strip_x xm51_gate 0 0.8] \
        bp [range::offset $strip_x xm48 1 0] \
        vbn [range::offset $strip_x xm52_gate 0 1.2] \
        heavy [range::offset $strip_x xm41 1 0.6] \
        vdd [range::offset $strip_x xm55 4 0.6] \
        vss [range::offset $strip_x xm45_gate 0 0.9]]

    # TRACKS
    set connections_n [range::connections $row_n vss]
    set connections_p [range::connections $row_p vdd]
    set connections_c [range::connections $row_c vss]
    lassign [range::pack [range::spans $connections_n above $columns]] above_n n_above_n
    lassign [range::pack [range::spans $connections_n below $columns]] below_n n_below_n
    lassign [range::pack [range::spans $connections_p above $columns]] above_p n_above_p
    lassign [range::pack [range::spans $connections_p below $columns]] below_p n_below_p
    lassign [range::pack [range::spans $connections_c below $columns]] below_c n_below_c

    # HEIGHTS
    set ring_n 1.6
    set base_n [expr {$ring_n + 0.6 + 0.6 * ($n_below_n - 1) + 0.55 + 0.275}]
    lassign [range::draw_row $row_n vss ptap $base_n $above_n $n_above_n $below_n $n_below_n $columns] \
        n_bottom n_top ys_n
    set ring_p [expr {$n_top + 1.4}]
    set base_p [expr {$ring_p + 0.6 + 0.6 * ($n_below_p - 1) + 0.55 + 0.32}]
    lassign [range::draw_row $row_p vdd ntap $base_p $above_p $n_above_p $below_p $n_below_p $columns] \
        p_bottom p_top ys_p
    set base_c [expr {$n_top + 0.6 + 0.6 * ($n_below_c - 1) + 0.55 + 0.275}]
    lassign [range::draw_row $row_c vss ptap $base_c {} 1 $below_c $n_below_c $columns] \
        c_bottom c_top ys_c
    set top [expr {max($p_top, $c_top) + 1.6}]

    # RINGS
    set n_right [expr {[lindex [dict get [lindex $row_n end] xs] end] + 0.6}]
    set c_left [expr {[lindex [dict get [lindex $row_c 0] xs] 0] - 0.6}]
    set c_right [expr {[lindex [dict get [lindex $row_c 0] xs] end] + 0.6}]
    set right [expr {max($n_right, $c_right) + 1.6}]
    draw::ring ptap 1.6 $n_bottom $n_right $n_top
    draw::ring ntap 1.6 $p_bottom $p_right $p_top
    draw::rect nwell [expr {1.6 - 0.385}] [expr {$p_bottom - 0.385}] \
        [expr {$p_right + 0.385}] [expr {$p_top + 0.385}]
    draw::ring ptap $c_left $n_top $c_right $c_top

    # COLUMNS AND PADS
    # Ports on the left edge (ramp and vmid, at the feedback block's pads),
    # on the bottom edge (heavy, vss) and on the top edge (vbn, hb, vdd).
    set ys [dict create]
    foreach table [list $ys_n $ys_p $ys_c] {
        dict for {net list} $table {dict lappend ys $net {*}$list}
    }
    set edge [dict create vmid left ramp left heavy bottom vss bottom vbn top hb top vdd top bp none]
    set ::adfbamp_range_pads [dict create]
    dict for {net x} $columns {
        set list [dict get $ys $net]
        set y0 [tcl::mathfunc::min {*}$list]
        set y1 [tcl::mathfunc::max {*}$list]
        switch [dict get $edge $net] {
            bottom {set y0 0.6}
            top {set y1 [expr {$top - 0.6}]}
        }
        draw::rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
        switch [dict get $edge $net] {
            left {
                set y [expr {$net eq "vmid" ? $y0 : $y1}]
                draw::rect m3 0 [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
                set pad [list 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]]
            }
            bottom {set pad [list [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.2]}
            top {set pad [list [expr {$x - 0.5}] [expr {$top - 1.2}] [expr {$x + 0.5}] $top]}
            none {continue}
        }
        draw::rect m3 {*}$pad
        label $net c m3
        port make
        lassign $pad px0 py0 px1 py1
        dict set ::adfbamp_range_pads $net [list [expr {($px0 + $px1) / 2}] [expr {($py0 + $py1) / 2}]]
    }

    # supply rings to their pads
    set x [dict get $columns vss]
    draw::rect m1 [expr {$x - 0.5}] 0.6 [expr {$x + 0.5}] $n_bottom
    draw::via1 $x 0.9 2
    draw::via2 $x 0.9 2 2
    draw::rect m1 [expr {$c_right - 0.115}] $n_top [expr {$c_right + 0.115}] $c_top
    set x [dict get $columns vdd]
    draw::rect m1 [expr {$x - 0.5}] $p_top [expr {$x + 0.5}] [expr {$top - 0.6}]
    draw::via1 $x [expr {$top - 0.9}] 2
    draw::via2 $x [expr {$top - 0.9}] 2 2

    dict set ::adfbamp_range_pads size [list $right $top]
    select clear
    box values 0 0 0 0
}
