# Kildo compensation passives and GATE clamp

proc draw_kildo_miller {} {
    cellname create kildo_miller
    load kildo_miller

    set unit 20.7
    set columns 3
    set array_bottom 3.5
    set bar 2.0

    # Place the Miller array, then move its drawn corner to the origin
    # The generator's FIXED_BBOX covers one unit of an nx/ny array, so the
    # array is placed by its real extent read back from the selection.
    place_device xcc sky130_fd_pr__cap_mim_m3_1 0 0 w $unit l $unit nx $columns ny $columns
    select cell xcc
    move to 0um ${array_bottom}um
    select cell xcc
    lassign [box values] left bottom right top
    set array_right [expr {$right * 0.005}]
    set array_top [expr {$top * 0.005}]
    select clear
    set pitch [expr {($array_right + 1.2) / $columns}]
    set edge [expr {$array_top + 0.5 + $bar}]

    # Join the top plates above the array and the bottom strips below it
    # Each column's plates share a neck at the unit's centre, and its
    # bottom plate comes up on a strip 1.6 um right of the unit.
    for {set column 0} {$column < $columns} {incr column} {
        set neck [expr {$column * $pitch + 0.2 + $unit / 2}]
        set strip [expr {$column * $pitch + $unit + 1.6}]
        paint_box metal4 [expr {$neck - 0.5}] [expr {$array_top - 0.3}] [expr {$neck + 0.5}] [expr {$array_top + 0.5}]
        paint_box metal4 [expr {$strip - 0.5}] [expr {$array_bottom - 0.5}] [expr {$strip + 0.5}] [expr {$array_bottom + 0.3}]
    }
    paint_box metal4 0 [expr {$array_top + 0.5}] $array_right $edge
    paint_box metal4 0 [expr {$array_bottom - 0.5 - $bar}] [expr {$array_right + 1.5}] [expr {$array_bottom - 0.5}]

    # Place Cref right of the array, clear of its metal3
    set cref [place_device xcref sky130_fd_pr__cap_mim_m3_1 [expr {$array_right + 2}] \
        [expr {$edge - 2.5 - 27.4}] w 27 l 27]
    lassign $cref cref_left cref_bottom cref_right cref_top
    set vref_x [expr {($cref_left + $cref_right) / 2}]
    set vss_x [expr {$cref_right + 1.2}]
    paint_box metal4 [expr {$vref_x - 0.5}] [expr {$cref_top - 1}] [expr {$vref_x + 0.5}] [expr {$edge - 0.1}]
    paint_box metal4 [expr {$vss_x - 0.5}] [expr {$cref_top - 0.3}] [expr {$vss_x + 0.5}] [expr {$edge - 0.1}]

    # Place Rz beside Cref with its lower end level with the strip bar
    set bar_middle [expr {$array_bottom - 0.5 - $bar / 2}]
    set rz [place_device xrz sky130_fd_pr__res_high_po_1p41 [expr {$cref_right + 3}] \
        [expr {$bar_middle - 1.65}] w 1.41 l 10 nx 1 snake 0 guard 1]
    lassign $rz rz_left rz_bottom rz_right rz_top
    set rz_x [expr {$rz_left + 1.27}]

    # Run the miller node from the strip bar into the lower end of Rz
    via_stack [expr {$array_right + 1}] $bar_middle metal1 metal4
    paint_box metal1 [expr {$array_right + 0.8}] [expr {$bar_middle - 0.5}] $rz_x [expr {$bar_middle + 0.5}]

    # Tie the guard ring to VSS and bring VOUT up from the upper end
    set ring_y [expr {($rz_bottom + $rz_top) / 2}]
    via_stack $rz_left $ring_y li metal2
    paint_box metal2 [expr {$rz_left - 0.5}] $ring_y [expr {$rz_left + 0.5}] $edge
    via_stack $rz_x [expr {$rz_top - 1.65}] metal1 metal2
    paint_box metal2 [expr {$rz_x - 0.2}] [expr {$rz_top - 1.65}] [expr {$rz_x + 0.2}] $edge

    # Place the GATE clamp and the start-up pull-down below Cref: name, type,
    # w, l, gate contact side, then gate, left stripe and right stripe nets
    # Each device's nets leave on the side away from its gate contact, on
    # metal1 tracks above the row (NB, CLAMPFEED, STARTFEED, VOUT) or below it.
    set devices {
        xclampon pfet 2 0.15 top VOUT VIN CLAMPFEED
        xclampgate nfet 4 0.15 top NB GATE CLAMPFEED
        xstarton nfet 1 0.15 bottom DET STARTFEED VSS
        xpullstart nfet 1 1 top NB GATE STARTFEED
    }
    set row_y [expr {$cref_bottom - 14}]
    set x [expr {$cref_left + 1}]
    set taps {}
    set row_top $row_y
    foreach {name type w l side gate left right} $devices {
        set top_contact [expr {$side eq "top"}]
        lassign [place_device $name sky130_fd_pr__${type}_01v8 $x $row_y w $w l $l nf 1 \
            guard 1 full_metal 0 gtc 0 gbc 0 topc $top_contact botc [expr {!$top_contact}]] x1 y1 x2 y2
        set s0 [expr {$x1 + 0.57}]
        set s1 [expr {$x1 + 0.86 + $l}]
        set column [expr {$l < 0.5 ? $x1 + 0.37 : $x1 + 0.715 + $l / 2}]
        set bar_left [expr {$l < 0.5 ? $x1 + 0.2 : $x1 + 0.735}]
        if {$top_contact} {
            # Gate up, left stripe down, right stripe up
            paint_box metal1 $bar_left [expr {$y2 - 0.625}] [expr {$x1 + 0.695 + $l}] [expr {$y2 - 0.395}]
            paint_box metal1 [expr {$column - 0.17}] [expr {$y2 - 0.625}] [expr {$column + 0.17}] [expr {$y2 + 0.37}]
            via_stack $column [expr {$y2 + 0.2}] metal1 metal2
            via_stack $s0 [expr {$y1 + 0.975}] metal1 metal2
            via_stack $s1 [expr {$y1 + $w - 0.025}] metal1 metal2
            lappend taps $gate $column [expr {$y2 + 0.2}] $left $s0 [expr {$y1 + 0.975}] \
                $right $s1 [expr {$y1 + $w - 0.025}]
            set ring_sides [list $x1 $x2]
        } else {
            # Gate down, left stripe up, right stripe down
            paint_box metal1 $bar_left [expr {$y1 + 0.395}] [expr {$x1 + 0.695 + $l}] [expr {$y1 + 0.625}]
            paint_box metal1 [expr {$column - 0.17}] [expr {$row_y - 0.62}] [expr {$column + 0.17}] [expr {$y1 + 0.625}]
            via_stack $column [expr {$row_y - 0.45}] metal1 metal2
            via_stack $s0 [expr {$y1 + 0.635 + $w}] metal1 metal2
            via_stack $s1 [expr {$y1 + 1.05}] metal1 metal2
            lappend taps $gate $column [expr {$row_y - 0.45}] $left $s0 [expr {$y1 + 0.635 + $w}] \
                $right $s1 [expr {$y1 + 1.05}]
            set ring_sides [list $x2]
        }

        # Tie an nfet ring down to the VSS track, a pfet ring to VIN's
        if {$type eq "pfet"} {
            via_stack $x2 [expr {$y1 + 0.5}] li metal2
            lappend taps VIN $x2 [expr {$y1 + 0.5}]
            set ring_sides {}
        }
        foreach ring_x $ring_sides {
            via_stack $ring_x [expr {$y1 + 0.5}] li metal1
            paint_box metal1 [expr {$ring_x - 0.17}] [expr {$row_y - 1.0}] [expr {$ring_x + 0.17}] [expr {$y1 + 0.5}]
        }
        set row_top [expr {max($row_top, $y2)}]
        set row_right $x2
        dict set column_of $name $column
        set x [expr {$x2 + 1}]
    }

    # Run the tracks, VIN, DET and GATE up to the top edge and VSS into Rz's ring
    set tracks [dict create VSS [expr {$row_y - 1.0}] GATE [expr {$row_y - 1.6}] \
        VIN [expr {$row_y - 2.2}] DET [expr {$row_y - 2.8}]]
    foreach net {NB CLAMPFEED STARTFEED VOUT} level {0 1 2 3} {
        dict set tracks $net [expr {$row_top + 1.0 + 0.6 * $level}]
    }
    set nb_x [dict get $column_of xclampgate]
    set vin_x [expr {max($row_right + 1, $vref_x + 1.5)}]
    set det_x [expr {$vin_x + 0.9}]
    set gate_route [expr {$array_right + 1}]
    lappend taps VIN $vin_x [expr {$edge - 0.5}] DET $det_x [expr {$edge - 0.5}] \
        GATE $gate_route [expr {$edge - 0.5}] VOUT $rz_x [dict get $tracks VOUT]
    drop_to_tracks $taps $tracks 0.185 0.17
    paint_box metal2 [expr {$nb_x - 0.185}] [dict get $tracks NB] [expr {$nb_x + 0.185}] $edge
    paint_box metal1 [expr {$cref_left + 0.5}] [expr {$row_y - 1.2}] [expr {$rz_left + 0.17}] [expr {$row_y - 0.8}]
    via_stack $rz_left [expr {$row_y - 1.0}] metal1 metal2

    # Drop the plates to metal2 along the top edge, GATE's beside the clamp's route
    set gate_x [expr {$array_right - 1.5}]
    paint_box metal2 $gate_x [expr {$edge - 0.685}] $gate_route [expr {$edge - 0.315}]
    foreach x [list $gate_x $vref_x $vss_x] {
        via_stack $x [expr {$edge - 0.5}] metal2 metal4
    }
    port_label GATE metal2 [expr {$gate_x - 0.5}] [expr {$edge - 1}] [expr {$gate_x + 0.5}] $edge
    port_label VREF metal2 [expr {$vref_x - 0.5}] [expr {$edge - 1}] [expr {$vref_x + 0.5}] $edge
    port_label VSS metal2 [expr {$vss_x - 0.5}] [expr {$edge - 1}] [expr {$rz_left + 0.5}] $edge
    port_label VOUT metal2 [expr {$rz_x - 0.3}] [expr {$edge - 1}] [expr {$rz_x + 0.7}] $edge
    foreach {net column} [list NB $nb_x VIN $vin_x DET $det_x] {
        port_label $net metal2 [expr {$column - 0.3}] [expr {$edge - 1}] [expr {$column + 0.3}] $edge
    }
}
