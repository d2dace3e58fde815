# Kildo control core layout

set here [file dirname [file normalize [info script]]]
foreach part {util kildo_bias kildo_ea kildo_boost kildo_miller} {
    source [file join $here $part.tcl]
}
drc off

# block ports, left to right as placed
set blocks {
    kildo_bias {VIN VSS EN IBIAS NB PB}
    kildo_ea {VIN VSS EN REF FB GATE NB TAIL}
    kildo_boost {VIN VSS EN VSNS NB PB TAIL DET}
    kildo_miller {GATE VOUT VREF VSS VIN NB DET}
}

# core nets: the core's own port (or none) and the block ports it joins
set nets {
    VIN VIN {kildo_bias.VIN kildo_ea.VIN kildo_boost.VIN kildo_miller.VIN}
    VSS VSS {kildo_bias.VSS kildo_ea.VSS kildo_boost.VSS kildo_miller.VSS}
    EN EN {kildo_bias.EN kildo_ea.EN kildo_boost.EN}
    IBIAS IBIAS {kildo_bias.IBIAS}
    NB {} {kildo_bias.NB kildo_ea.NB kildo_boost.NB kildo_miller.NB}
    PB {} {kildo_bias.PB kildo_boost.PB}
    VREF VREF {kildo_ea.REF kildo_miller.VREF}
    FB FB {kildo_ea.FB}
    TAIL TAIL {kildo_ea.TAIL kildo_boost.TAIL}
    VSNS VSNS {kildo_boost.VSNS}
    DET {} {kildo_boost.DET kildo_miller.DET}
    GATE GATE {kildo_ea.GATE kildo_miller.GATE}
    VOUT VOUT {kildo_miller.VOUT}
}
set supplies {VIN VSS}

set block_gap 3.0
set track_pitch 1.6
set track_first 2.0
set port_length 2.0

# draw each block and read back its box and port rectangles in um
# The block scripts read boxes in Magic's default units, so microns are set only here.
foreach {block names} $blocks {
    draw_$block
    save $block
    units microns
    select top cell
    set bounds($block) [box values]
    foreach name $names {
        findlabel $name
        set pin($block.$name) [box values]
    }
    units default
}
units microns

# place the blocks in a row, tops on y = 0
cellname create kildo_core
load kildo_core
set x 0
foreach {block names} $blocks {
    lassign $bounds($block) left bottom right top
    set height [expr {$top - $bottom}]
    box values ${x}um [expr {-$height}]um ${x}um [expr {-$height}]um
    getcell $block
    set shift_x($block) [expr {$x - $left}]
    set shift_y($block) [expr {-$height - $bottom}]
    set x [expr {$x + $right - $left + $block_gap}]
}
set core_right [expr {$x - $block_gap}]

# run one metal3 track a net above the blocks, with a metal2 riser from each block port
set track 0
foreach {net port members} $nets {
    set y [expr {$track_first + $track * $track_pitch}]
    set half [expr {$net in $supplies ? 0.5 : 0.3}]
    set xs {}
    foreach member $members {
        lassign $pin($member) x1 y1 x2 y2
        set block [lindex [split $member .] 0]
        set x1 [expr {$x1 + $shift_x($block)}]
        set x2 [expr {$x2 + $shift_x($block)}]
        set y2 [expr {$y2 + $shift_y($block)}]
        set middle [expr {($x1 + $x2) / 2}]
        paint_box metal2 $x1 [expr {$y2 - 0.5}] $x2 [expr {$y + 0.25}]
        via_stack $middle $y metal2 metal3
        lappend xs $middle
    }

    # take the track to the core's left edge where the net is a port
    set start [tcl::mathfunc::min {*}$xs]
    if {$port ne ""} {
        set start [expr {-$port_length}]
    }
    set end [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    paint_box metal3 [expr {$start - 0.25}] [expr {$y - $half}] $end [expr {$y + $half}]
    if {$port ne ""} {
        port_label $port metal3 [expr {$start - 0.25}] [expr {$y - $half}] \
            [expr {$start + 0.75}] [expr {$y + $half}]
    }
    incr track
}

# check and write
drc on
drc_report
save kildo_core
gds write kildo_core.gds
quit -noprompt
