# Kildo bias cell

proc draw_kildo_bias {} {
    cellname create kildo_bias
    load kildo_bias

    set origin 2.0
    set gap 0.5
    set nfet_bottom 0.775
    set pitch 0.8
    set wire 0.34
    set half [expr {$wire / 2}]
    set options {nf 1 guard 1 full_metal 0}

    # instance, generator, w, l, left stripe, gate, right stripe
    set nfets {
        XINVERTN nfet_01v8 0.42 0.15 VSS EN ENB
        XNBCLAMP nfet_01v8 1 0.5 VSS ENB NB
        XNBSWITCH nfet_01v8 1 0.5 NB EN IBIAS
        XNBDIODE nfet_01v8 2 4 VSS IBIAS IBIAS
        XPBFEED nfet_01v8 2 11 VSS NB PB
    }
    set pfets {
        XINVERTP pfet_01v8 0.42 0.15 VIN EN ENB
        XPBCLAMP pfet_01v8 1 0.5 VIN EN PB
        XPBDIODE pfet_01v8 1 4 VIN PB PB
    }

    # Place the nfet row on a common bottom
    set columns {}
    set x $origin
    set nfet_top 0
    foreach {name generator w l left gate right} $nfets {
        set contacts [expr {$l < 0.5 ? {topc 1 botc 0} : {}}]
        set bounds [place_device $name sky130_fd_pr__$generator $x $nfet_bottom \
            w $w l $l {*}$options gtc 0 gbc 1 {*}$contacts]
        lassign $bounds x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2}]
        set source_x [expr {$x1 + 0.57}]
        set drain_x [expr {$x2 - 0.57}]

        # Tie the ring to the VSS bus
        via_stack [expr {($x1 + $x2) / 2}] $y1 li metal1

        # Bring the gate out over the top of the ring
        # A 0.15 um device's stripes are too close for a via on each, so it
        # has gate contacts on this side only, its gate rises over the ring's
        # left side and its source stays on metal1.
        if {$l < 0.5} {
            set gate_x [expr {$x1 + 0.37}]
            paint_box metal1 [expr {$x1 + 0.2}] [expr {$y2 - 0.625}] [expr {$x1 + 0.695 + $l}] [expr {$y2 - 0.395}]
            paint_box metal1 [expr {$x1 + 0.2}] [expr {$y2 - 0.625}] [expr {$x1 + 0.54}] [expr {$y2 + 0.62}]
        } else {
            set gate_x $source_x
            paint_box metal1 [expr {$x1 + 0.735}] [expr {$y2 - 0.625}] [expr {$x1 + 1.195}] [expr {$y2 + 0.62}]
            paint_box metal1 [expr {$x1 + 0.4}] [expr {$y2 + 0.28}] [expr {$x1 + 1.195}] [expr {$y2 + 0.62}]
        }
        via_stack $gate_x [expr {$y2 + 0.45}] metal1 metal2
        lappend columns $gate $gate_x [expr {$y2 + 0.45}]

        # keep a short device's drain via clear of its gate contact
        set drain_y [expr {$l < 0.5 ? $middle - 0.15 : $middle}]
        via_stack $drain_x $drain_y metal1 metal2
        lappend columns $right $drain_x $drain_y
        if {$l < 0.5} {
            paint_box metal1 [expr {$source_x - 0.115}] 0.5 [expr {$source_x + 0.115}] $middle
        } elseif {$left eq "VSS"} {
            via_stack $source_x $middle metal1 metal2
            paint_box metal2 [expr {$source_x - $half}] [expr {$nfet_bottom - 0.275}] \
                [expr {$source_x + $half}] $middle
            via_stack $source_x [expr {$nfet_bottom - 0.275}] metal1 metal2
        } else {
            # Jog a rising left stripe into the gap, clear of the gate via
            via_stack $source_x $middle metal1 metal2
            set jog_x [expr {$x1 - $gap / 2}]
            paint_box metal2 [expr {$source_x - $half}] $middle [expr {$source_x + $half}] [expr {$y2 + 0.1}]
            paint_box metal2 [expr {$jog_x - $half}] [expr {$y2 + 0.1 - $wire}] \
                [expr {$source_x + $half}] [expr {$y2 + 0.1}]
            lappend columns $left $jog_x [expr {$y2 + 0.1 - $half}]
        }

        set nfet_top [expr {max($nfet_top, $y2)}]
        set nfet_end $x2
        set x [expr {$x2 + $gap}]
        if {$name eq "XNBDIODE"} {
            set ibias_x $drain_x
        }
        if {$name eq "XPBFEED"} {
            set nb_x $source_x
            set pb_x $drain_x
        }
    }

    # Stack the signal tracks above the nfet row
    set tracks {}
    set y [expr {$nfet_top + 1.1}]
    foreach net {ENB EN NB IBIAS PB} {
        dict set tracks $net $y
        set y [expr {$y + $pitch}]
    }
    set pfet_top [expr {$y - $pitch + 3.65}]
    set top [expr {$pfet_top + 0.775}]

    # Place the pfet row on a common top, in one merged well
    set x $origin
    foreach {name generator w l left gate right} $pfets {
        set height [expr {$w + ($l < 0.5 ? 1.31 : 1.66)}]
        set contacts [expr {$l < 0.5 ? {topc 0 botc 1} : {}}]
        set bounds [place_device $name sky130_fd_pr__$generator $x [expr {$pfet_top - $height}] \
            w $w l $l {*}$options gtc 1 gbc 0 {*}$contacts]
        lassign $bounds x1 y1 x2 y2
        if {abs($y2 - $pfet_top) > 0.001} {
            error "draw_kildo_bias: $name is [expr {$y2 - $y1}] um high, not $height"
        }
        set middle [expr {($y1 + $y2) / 2}]
        set source_x [expr {$x1 + 0.57}]
        set drain_x [expr {$x2 - 0.57}]

        # Tie the ring to the VIN bus
        via_stack [expr {($x1 + $x2) / 2}] $y2 li metal1

        # Bring the gate out under the bottom of the ring, as on the nfets
        if {$l < 0.5} {
            set gate_x [expr {$x1 + 0.37}]
            paint_box metal1 [expr {$x1 + 0.2}] [expr {$y1 + 0.395}] [expr {$x1 + 0.695 + $l}] [expr {$y1 + 0.625}]
            paint_box metal1 [expr {$x1 + 0.2}] [expr {$y1 - 0.62}] [expr {$x1 + 0.54}] [expr {$y1 + 0.625}]
        } else {
            set gate_x $source_x
            paint_box metal1 [expr {$x1 + 0.735}] [expr {$y1 - 0.62}] [expr {$x1 + 1.195}] [expr {$y1 + 0.625}]
            paint_box metal1 [expr {$x1 + 0.4}] [expr {$y1 - 0.62}] [expr {$x1 + 1.195}] [expr {$y1 - 0.28}]
        }
        via_stack $gate_x [expr {$y1 - 0.45}] metal1 metal2
        lappend columns $gate $gate_x [expr {$y1 - 0.45}]

        set drain_y [expr {$l < 0.5 ? $middle + 0.15 : $middle}]
        via_stack $drain_x $drain_y metal1 metal2
        lappend columns $right $drain_x $drain_y
        if {$l < 0.5} {
            paint_box metal1 [expr {$source_x - 0.115}] $middle [expr {$source_x + 0.115}] [expr {$pfet_top + 0.275}]
        } else {
            via_stack $source_x $middle metal1 metal2
            paint_box metal2 [expr {$source_x - $half}] $middle [expr {$source_x + $half}] [expr {$pfet_top + 0.275}]
            via_stack $source_x [expr {$pfet_top + 0.275}] metal1 metal2
        }
        set pfet_end $x2
        set x [expr {$x2 + $gap}]
    }

    # Add the port risers that start on a track
    set en_x [expr {$pfet_end + 0.6}]
    lappend columns EN $en_x [expr {$top - 0.3}]
    foreach {net column} [list IBIAS $ibias_x NB $nb_x PB $pb_x] {
        lappend columns $net $column [expr {$top - 0.3}]
    }

    # Drop every column onto its track
    drop_to_tracks $columns $tracks $half 0.2

    # Draw the supply buses and the VSS riser
    paint_box metal1 0 0 [expr {$nfet_end + 0.3}] 1
    paint_box metal1 [expr {$origin - 0.3}] [expr {$pfet_top - 0.225}] [expr {$pfet_end + 0.3}] $top
    paint_box metal2 0 0 1 $top
    foreach x {0.3 0.7} {
        foreach y {0.3 0.7} {
            via_stack $x $y metal1 metal2
        }
    }
    set vin_x [expr {$origin + 7}]
    foreach x {0.3 0.7} {
        foreach y {0.3 0.7} {
            via_stack [expr {$vin_x + $x}] [expr {$top - 1 + $y}] metal1 metal2
        }
    }

    # Label the ports along the top edge
    port_label VSS metal2 0 [expr {$top - 1}] 1 $top
    port_label VIN metal2 $vin_x [expr {$top - 1}] [expr {$vin_x + 1}] $top
    foreach {net column} [list EN $en_x IBIAS $ibias_x NB $nb_x PB $pb_x] {
        port_label $net metal2 [expr {$column - 0.3}] [expr {$top - 0.6}] [expr {$column + 0.3}] $top
    }
}
