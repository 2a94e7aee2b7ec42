set output [expr {[info exists env(ADFBAMP_TOP_GDS)] ? $env(ADFBAMP_TOP_GDS) : "build/layout/adfbamp.gds"}]
set lef_output "[file rootname $output].lef"
set core_gds [file join [file dirname $output] adfbamp_core.gds]
set bias_gds [file join [file dirname $output] adfbamp_bias.gds]
source [file join [file dirname [file normalize [info script]]] adfbamp_draw.tcl]

# SUBCELLS
# Both are read back from the GDS that their own scripts write.
drc off
snap internal
foreach gds [list $core_gds $bias_gds] {
    if {![file exists $gds]} {
        puts "Error: $gds is missing; the core and the bias generator are drawn first"
        quit -noprompt
    }
    gds read $gds
}

draw::cell adfbamp
draw::frame
snap internal

# PLACEMENT
# The bias generator sits under the core, each placed by its own origin, with
# the ibias pad straight below the metal4 riser of the core's bias diode.
set bias {9.545 -86.5}
set bias_top 45.8              ;# pad row of the bias generator
draw::subcell adfbamp_core xcore 0 0 origin
draw::subcell adfbamp_bias xbias {*}$bias origin

# BIAS
# ibias rises 20 um on metal4 to the foot of the diode's riser, left of the
# feedback block and clear of every out wire. vss rises to the core's lower
# vss track, and vdd to its vdd track over the load-range block.
draw::riser {*}[draw::at $bias 1.4 $bias_top] -21.01
draw::riser {*}[draw::at $bias 10.0 $bias_top] -34.9 0.6 {2 2}
draw::riser {*}[draw::at $bias 55.455 $bias_top] -10.4 0.6 {2 2}

# PORTS
# The core's tracks are carried out to the macro's edges on metal3.
set left -6.0
set right 117.5
set ports [list \
    vdd m3 $left 48.61 -2.5 50.21 \
    vss m3 $left -2.4 -3.9 -1.2 \
    inp m3 $left 251.41 -3.0 252.01 \
    inn m3 $left 92.975 -3.0 93.575 \
    out m3 112.0 -7.9 $right -6.9 \
    heavy m3 $left -36.6 -3.9 -36.0]
foreach {name layer x0 y0 x1 y1} $ports {
    draw::rect $layer $x0 $y0 $x1 $y1
    set edge [expr {$x0 == $left ? $left : $right - 1.0}]
    draw::area $edge $y0 [expr {$edge + 1.0}] $y1
    label $name c $layer
    port make
    switch $name {
        vdd {port use power; port class inout}
        vss {port use ground; port class inout}
        out {port use signal; port class output}
        default {port use signal; port class input}
    }
}

# OUTPUT
select top cell
file mkdir [file dirname $output]
gds write $output
lef write $lef_output -hide
quit -noprompt
