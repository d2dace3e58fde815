# Kildo compensation passives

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

    # Drop the plates to metal2 along the top edge
    set gate_x [expr {$array_right - 1.5}]
    foreach x [list $gate_x $vref_x $vss_x] {
        via_stack $x [expr {$edge - 0.5}] metal2 metal4
    }
    port_label GATE metal2 [expr {$gate_x - 0.5}] [expr {$edge - 1}] [expr {$gate_x + 0.5}] $edge
    port_label VREF metal2 [expr {$vref_x - 0.5}] [expr {$edge - 1}] [expr {$vref_x + 0.5}] $edge
    port_label VSS metal2 [expr {$vss_x - 0.5}] [expr {$edge - 1}] [expr {$rz_left + 0.5}] $edge
    port_label VOUT metal2 [expr {$rz_x - 0.3}] [expr {$edge - 1}] [expr {$rz_x + 0.7}] $edge
}
