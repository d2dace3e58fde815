# Kildo error amplifier layout

proc draw_kildo_ea {} {
    cellname create kildo_ea
    load kildo_ea

    set signal 0.4
    set power 1.0
    set ring_gap 0.5
    set well_gap 1.8
    set ring {guard 1 full_metal 0 gtc 0 gbc 0}

    # The generators put stripes one finger pitch (l + 0.29) apart, gate
    # contacts 0.275 (nfet) or 0.32 (pfet) beyond the diffusion, and each
    # ring's contact row on its FIXED_BBOX edge. Gate vias sit 0.25 above
    # the contact, clear of the stripe ends.

    # Set channel trunk positions left of the pair
    set trunk_x [dict create REF 0.5 TAIL 1.3 NDIODE 2.1 DREF 2.9]
    set trunk_width [dict create VSS $power VIN $power]

    # Run a metal2 bus at y from its net's trunk across the points xs, and
    # note the tap on the trunk
    set to_trunk {{net y xs width} {
        upvar 1 trunk_x trunk_x taps taps
        set tx [dict get $trunk_x $net]
        set half [expr {$width / 2.0}]
        set low [tcl::mathfunc::min $tx {*}$xs]
        set high [tcl::mathfunc::max $tx {*}$xs]
        paint_box metal2 [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
        via_stack $tx $y metal1 metal2
        dict lappend taps $net $y
    }}
    set array_left 3.6

    # Place pair units, bottom row first, dummies at the ends
    set pair_rows {{D B A A B D} {D A B B A D}}
    set units {}
    set bottom 0.5
    foreach pattern $pair_rows row {0 1} {
        set x $array_left
        foreach side $pattern column {0 1 2 3 4 5} {
            set box [place_device xpair$row$column sky130_fd_pr__nfet_01v8_lvt \
                $x $bottom w 10 l 0.5 nf 4 {*}$ring]
            lassign $box x1 y1 x2 y2
            lappend units [list $row $column $side $x1 [expr {($x1 + $x2) / 2.0}] \
                [expr {($y1 + $y2) / 2.0}]]
            set x [expr {$x2 + $ring_gap}]
        }
        lappend row_centers [expr {($y1 + $y2) / 2.0}]
        set bottom [expr {$y2 + $ring_gap}]
    }
    set array_right $x2
    set pair_top $y2

    # Set channel trunk positions right of the pair
    foreach {net offset} {GATE 0.7 DFB 1.5 VSS 2.6 VIN 4.0 FB 5.1} {
        dict set trunk_x $net [expr {$array_right + $offset}]
    }

    # Tie rings, wire gates and sources of the pair
    set pitch 0.79
    foreach unit $units {
        lassign $unit row column side x1 cx cy
        via_stack $x1 [expr {$cy + 4.2}] li metal2
        if {$side eq "D"} {
            # Short a dummy's stripes to its gate contacts, then all to VSS
            paint_box metal1 [expr {$cx - 1.695}] [expr {$cy + 4.94}] \
                [expr {$cx + 1.695}] [expr {$cy + 5.39}]
            foreach k {-2 -1 0 1 2} {
                via_stack [expr {$cx + $k * $pitch}] [expr {$cy + 4.2}] metal1 metal2
            }
            continue
        }
        set gate_y [expr {$side eq "A" ? $cy + 5.525 : $cy - 5.525}]
        foreach j {-1.5 -0.5 0.5 1.5} {
            via_stack [expr {$cx + $j * $pitch}] $gate_y metal1 metal2
        }
        foreach k {-2 0 2} {
            via_stack [expr {$cx + $k * $pitch}] $cy metal1 metal2
        }
    }

    # Strap each unit's drains to its side's bus
    foreach unit $units {
        lassign $unit row column side x1 cx cy
        if {$side eq "D"} continue
        set bus_y [expr {$side eq "A" ? $cy + 2.5 : $cy - 2.5}]
        foreach k {-1 1} {
            via_stack [expr {$cx + $k * $pitch}] $bus_y metal1 metal2
        }
    }

    # Run the pair buses out to the trunks
    foreach cy $row_centers {
        foreach {net offset width} [list REF 5.525 $signal VSS 4.2 $power \
                DREF 2.5 $signal TAIL 0 $signal DFB -2.5 $signal FB -5.525 $signal] {
            apply $to_trunk $net [expr {$cy + $offset}] [list $array_left $array_right] $width
        }
    }

    # Centre the load row over the pair, nf pitches plus 1.14 um of ends and ring
    set load_nf 14
    set pitch 1.79
    set load_width [expr {$load_nf * $pitch + 1.14}]
    set x [expr {($array_left + $array_right - $load_width) / 2.0}]
    set box [place_device xload sky130_fd_pr__pfet_01v8 $x [expr {$pair_top + $well_gap}] \
        w 8 l 1.5 nf $load_nf {*}$ring]
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set load_top $y2

    # Assign drain stripes 2 to 12 in a pattern that mirrors REF onto FB
    # Fingers 0 and 13 are dummies tied to VIN.
    set order {MIRRORREF PULLUP LOADREF LOADFB MIRRORREF PULLUP}
    set gate_of {MIRRORREF DREF LOADREF DREF PULLUP DFB LOADFB DFB}
    set drain_of {MIRRORREF NDIODE LOADREF DREF PULLUP GATE LOADFB DFB}
    set load_tracks {DREF_GATE 4.57 VIN_TOP 3.0 DREF 1.6 NDIODE 0.6
        GATE -0.6 DFB -1.6 VIN_BOTTOM -3.0 DFB_GATE -4.57}

    # Wire load gates and drains
    foreach device $order stripe {2 4 6 8 10 12} {
        set drain_y [expr {$cy + [dict get $load_tracks [dict get $drain_of $device]]}]
        via_stack [expr {$cx + ($stripe - 7) * $pitch}] $drain_y metal1 metal2
        set gate_y [expr {$cy + [dict get $load_tracks [dict get $gate_of $device]_GATE]}]
        foreach finger [list [expr {$stripe - 1}] $stripe] {
            via_stack [expr {$cx + ($finger - 6.5) * $pitch}] $gate_y metal1 metal2
        }
    }

    # Wire sources, ring and dummies to VIN
    foreach stripe {0 1 3 5 7 9 11 13 14} {
        foreach offset {3.0 -3.0} {
            via_stack [expr {$cx + ($stripe - 7) * $pitch}] [expr {$cy + $offset}] metal1 metal2
        }
    }
    foreach offset {3.0 -3.0} {
        via_stack $x1 [expr {$cy + $offset}] li metal2
        via_stack $x2 [expr {$cy + $offset}] li metal2
    }
    set edge [expr {$cx - 7 * $pitch}]
    paint_box metal1 [expr {$edge - 0.115}] [expr {$cy + 3.94}] [expr {$edge + 0.6}] [expr {$cy + 4.435}]
    set edge [expr {$cx + 7 * $pitch}]
    paint_box metal1 [expr {$edge - 0.6}] [expr {$cy + 3.94}] [expr {$edge + 0.115}] [expr {$cy + 4.435}]

    # Run the load buses out to the trunks
    foreach {track offset} $load_tracks {
        set net [lindex [split $track _] 0]
        set width [expr {$net eq "VIN" ? $power : $signal}]
        apply $to_trunk $net [expr {$cy + $offset}] [list $x1 $x2] $width
    }

    # Place tail, NMOS mirror and disable switch in the top row
    set bottom [expr {$load_top + $well_gap}]
    lassign [place_device xtail sky130_fd_pr__nfet_01v8 $array_left $bottom \
        w 4 l 4 nf 1 {*}$ring] x1 y1 x2 y2
    set tail_x [expr {($x1 + $x2) / 2.0}]
    set tail_right $x2
    set cy [expr {($y1 + $y2) / 2.0}]
    set top_row $y2
    lassign [place_device xmirror sky130_fd_pr__nfet_01v8 [expr {$x2 + $ring_gap}] $bottom \
        w 4 l 4 nf 2 {*}$ring] x1 y1 x2 y2
    set mirror_x [expr {($x1 + $x2) / 2.0}]
    set mirror_left $x1
    set mirror_right $x2
    # Centre the 2.66 um tall switch on the VIN track of the top row
    lassign [place_device xdisable sky130_fd_pr__pfet_01v8 [expr {$x2 + $well_gap}] \
        [expr {$cy + 1.3 - 1.33}] w 1 l 0.5 nf 1 {*}$ring] x1 y1 x2 y2
    set disable_x [expr {($x1 + $x2) / 2.0}]
    set disable_y [expr {($y1 + $y2) / 2.0}]
    set disable_right $x2

    # Tie the NMOS rings to VSS
    foreach x [list $tail_right $mirror_left $mirror_right] {
        via_stack $x [expr {$cy - 1.0}] li metal2
    }

    # Wire the tail device
    via_stack [expr {$tail_x - 2.145}] [expr {$cy + 1.3}] metal1 metal2
    via_stack [expr {$tail_x + 2.145}] [expr {$cy - 1.0}] metal1 metal2
    set nb_y [expr {$cy + 2.525}]
    via_stack $tail_x $nb_y metal1 metal2

    # Join the mirror gates to the diode drain
    set stripe [expr {$mirror_x - 4.29}]
    paint_box metal1 [expr {$stripe - 0.115}] [expr {$cy + 1.94}] [expr {$stripe + 0.5}] [expr {$cy + 2.39}]
    paint_box metal1 [expr {$mirror_x - 0.5}] [expr {$cy + 2.16}] [expr {$mirror_x + 0.5}] [expr {$cy + 2.39}]
    via_stack $stripe [expr {$cy + 0.4}] metal1 metal2
    via_stack $mirror_x [expr {$cy - 1.0}] metal1 metal2
    via_stack [expr {$mirror_x + 4.29}] [expr {$cy + 0.4}] metal1 metal2

    # Wire the disable switch
    set drain [expr {$disable_x - 0.395}]
    via_stack $drain $disable_y metal1 metal2
    paint_box metal2 [expr {$drain - 0.2}] [expr {$cy + 0.4}] [expr {$drain + 0.2}] $disable_y
    via_stack [expr {$disable_x + 0.395}] $disable_y metal1 metal2
    via_stack $disable_right $disable_y li metal2
    set en_y [expr {$disable_y + 1.07}]
    via_stack $disable_x $en_y metal1 metal2

    # Run the top row buses out to the trunks
    foreach {net from offset width} [list \
            TAIL [expr {$tail_x - 2.145}] 1.3 $signal \
            NDIODE [expr {$mirror_x - 4.29}] 0.4 $signal \
            VSS [expr {$tail_x + 2.145}] -1.0 $power \
            GATE [expr {$mirror_x + 4.29}] 0.4 $signal \
            VIN [expr {$disable_x + 0.395}] 1.3 $power] {
        apply $to_trunk $net [expr {$cy + $offset}] [list $from] $width
    }

    # Place the ports in a row on the top edge
    set pad_bottom [expr {$top_row + 0.45}]
    set pad_top [expr {$pad_bottom + 0.6}]
    set pad_y [expr {($pad_bottom + $pad_top) / 2.0}]
    paint_box metal2 [expr {$tail_x - 0.2}] $nb_y [expr {$tail_x + 0.2}] $pad_bottom
    paint_box metal2 [expr {$disable_x - 0.2}] $en_y [expr {$disable_x + 0.2}] $pad_bottom
    set pad_x [dict create NB $tail_x EN $disable_x]
    foreach net {REF TAIL GATE VSS VIN FB} {
        dict set pad_x $net [dict get $trunk_x $net]
        via_stack [dict get $trunk_x $net] $pad_y metal1 metal2
        dict lappend taps $net $pad_y
    }

    # Draw the channel trunks
    dict for {net x} $trunk_x {
        set half [expr {[dict exists $trunk_width $net] ? $power / 2.0 : $signal / 2.0}]
        set ys [lsort -real [dict get $taps $net]]
        paint_box metal1 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + $half}] [expr {[lindex $ys end] + 0.2}]
    }

    # Label the ports in the schematic's order
    foreach net {VIN VSS EN REF FB GATE NB TAIL} {
        set x [dict get $pad_x $net]
        set half [expr {$net eq "VIN" || $net eq "VSS" ? $power / 2.0 : 0.3}]
        port_label $net metal2 [expr {$x - $half}] $pad_bottom [expr {$x + $half}] $pad_top
    }
}
