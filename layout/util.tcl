# Kildo layout drawing primitives

# paint a rectangle, corners in um
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a square of half-side half around a point
proc paint_square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# drop a via stack at a point, between two of li metal1 metal2 metal3 metal4
# Cut and landing sizes are the smallest that Magic's and KLayout's decks passed.
# Metal3 and metal4 landings are 0.5 um, the least square that meets their 0.24 um2 minimum area.
proc via_stack {x y from to} {
    set layers {li metal1 metal2 metal3 metal4}
    set cuts {viali via1 via2 via3}
    set cut_half {0.085 0.13 0.14 0.16}
    set land_half {0.145 0.17 0.185 0.25 0.25}
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        error "via_stack: no stack from $from to $to"
    }
    for {set level $low} {$level < $high} {incr level} {
        paint_square [lindex $cuts $level] $x $y [lindex $cut_half $level]
    }
    for {set level $low} {$level <= $high} {incr level} {
        paint_square [lindex $layers $level] $x $y [lindex $land_half $level]
    }
}

# place a kit generator with its fixed box's lower left at x y, return its box in um
proc place_device {instance generator x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $instance {*}$args
    set fixed [cellname list property [instance list celldef $instance] FIXED_BBOX]
    set bounds {}
    foreach value $fixed {
        lappend bounds [expr {$value * 0.005}]
    }
    lassign $bounds left bottom right top
    return [list [expr {$x}] [expr {$y}] [expr {$x + $right - $left}] [expr {$y + $top - $bottom}]]
}

# label a port on a painted rectangle of the current cell
proc port_label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# print the current cell's DRC count and reasons
proc drc_report {} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "drc [cellname list self]: $count"
    foreach {reason boxes} [drc listall why] {
        puts "  $reason: [llength $boxes]"
    }
    return $count
}

# drop each tap (net, x, y) onto its net's metal1 track on a metal2 column of
# half-width half, then join each net's columns along its track
proc drop_to_tracks {taps tracks half bar_half} {
    set spans {}
    foreach {net column y} $taps {
        set track [dict get $tracks $net]
        paint_box metal2 [expr {$column - $half}] [expr {min($y, $track)}] \
            [expr {$column + $half}] [expr {max($y, $track)}]
        via_stack $column $track metal1 metal2
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $column)}] [expr {max($high, $column)}]]
        } else {
            dict set spans $net [list $column $column]
        }
    }
    dict for {net span} $spans {
        lassign $span low high
        set track [dict get $tracks $net]
        paint_box metal1 [expr {$low - 0.2}] [expr {$track - $bar_half}] \
            [expr {$high + 0.2}] [expr {$track + $bar_half}]
    }
}
