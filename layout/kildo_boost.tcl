# Kildo dynamic bias booster layout

proc draw_kildo_boost {} {
    cellname create kildo_boost
    load kildo_boost

    set ring {guard 1 full_metal 0 gtc 0 gbc 0}
    set signal 0.37
    set power 1.0

    # Paint a wire through a list of points, x y x y ...
    set wire {{layer width points} {
        set half [expr {$width / 2.0}]
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        }
    }}

    # Stripe k, finger k and the gate bar of finger k of a generated MOS
    set stripe {{box l k} {expr {[lindex $box 0] + 0.57 + $k * ($l + 0.29)}}}
    set finger {{box l k} {expr {[lindex $box 0] + 0.715 + $k * ($l + 0.29) + $l / 2.0}}}
    set bar {{box l first last top} {
        lassign $box x1 y1 x2 y2
        set left [expr {$x1 + 0.735 + $first * ($l + 0.29)}]
        set right [expr {$x1 + 0.695 + $last * ($l + 0.29) + $l}]
        if {$top} {
            paint_box metal1 $left [expr {$y2 - 0.625}] $right [expr {$y2 - 0.395}]
        } else {
            paint_box metal1 $left [expr {$y1 + 0.4}] $right [expr {$y1 + 0.63}]
        }
    }}

    # Tie a dummy gate bar to the ring beside it (side left or right)
    set dummy_tie {{box l k side top} {
        lassign $box x1 y1 x2 y2
        set left [expr {$x1 + 0.735 + $k * ($l + 0.29)}]
        set right [expr {$left + $l - 0.04}]
        set edge [expr {$side eq "left" ? $x1 : $x2}]
        if {$top} {
            set low [expr {$y2 - 0.625}]
            set tie_y [expr {$y2 - 0.45}]
        } else {
            set low [expr {$y1 + 0.4}]
            set tie_y [expr {$y1 + 0.5}]
        }
        paint_box metal1 [expr {min($edge, $left)}] $low [expr {max($edge, $right)}] [expr {$low + 0.23}]
        via_stack $edge $tie_y li metal1
    }}

    # Resistor pieces: name, piece length, pieces, first and last terminal nets
    set resistors {
        xrest 50 14 FOLD VSS
        xrb 51 12 BP VIN
        xrestr 50 16 FOLDR VSS
        xrp 51 12 GP REPP
        xrn 51 12 REPN GN
    }
    set pitch 0.83
    set resistor_top 56.29

    # Place the resistors top-aligned, then join their ends alternately
    set x 1.5
    foreach {name length count first last} $resistors {
        set height [expr {$length + 5.29}]
        lassign [place_device $name sky130_fd_pr__res_high_po_0p35 $x \
            [expr {$resistor_top - $height}] w 0.35 l $length nx $count snake 0 guard 1] \
            x1 y1 x2 y2
        for {set k 0} {$k < $count - 1} {incr k} {
            set left [expr {$x1 + 0.615 + $k * $pitch}]
            set right [expr {$left + $pitch + 0.25}]
            if {$k % 2 == 0} {
                paint_box metal1 $left [expr {$y1 + 0.595}] $right [expr {$y1 + 0.995}]
            } else {
                paint_box metal1 $left [expr {$y2 - 0.995}] $right [expr {$y2 - 0.595}]
            }
        }
        dict set ends $first [expr {$x1 + 0.74}]
        dict set ends $last [expr {$x1 + 0.74 + ($count - 1) * $pitch}]
        foreach tie {0.25 0.5 0.75} {
            via_stack [expr {$x1 + $tie * ($x2 - $x1)}] $y2 li metal1
        }
        set x [expr {$x2 + 0.5}]
    }
    set resistor_right [expr {$x - 0.5}]

    set rail_bottom [expr {$resistor_top - 0.3}]
    set terminal_y [expr {$resistor_top - 1.65}]

    # N row: fold pair, rise fold pair and the rise units on one bottom
    set row_n [expr {$resistor_top + 0.5}]
    set rail_top [expr {$row_n + 0.3}]
    set fold_x [expr {[dict get $ends FOLD] - 0.57}]
    set fold [place_device xfold sky130_fd_pr__nfet_01v8_lvt $fold_x $row_n \
        w 0.6 l 0.5 nf 12 {*}$ring topc 1 botc 0]
    set sinkr [place_device xsinkr sky130_fd_pr__nfet_01v8_lvt [expr {[lindex $fold 2] + 0.5}] \
        $row_n w 0.6 l 1 nf 24 {*}$ring topc 1 botc 0]
    set units {}
    set x [expr {[lindex $sinkr 2] + 0.5}]
    foreach role {R P R R} index {0 1 2 3} {
        set box [place_device xunit$index sky130_fd_pr__nfet_01v8 $x $row_n \
            w 2.5 l 1 nf 2 {*}$ring topc 1 botc 0]
        lappend units $role $box
        set x [expr {[lindex $box 2] + 0.5}]
    }
    set holdgn [place_device xholdgn sky130_fd_pr__nfet_01v8 $x $row_n \
        w 2 l 0.15 nf 1 {*}$ring topc 1 botc 0]
    set row_n_right [lindex $holdgn 2]

    # Hold logic nfets left of the fold pair: name, w, l, gap after, gate and
    # drain nets. The gaps keep every column clear of the P side's columns.
    set logic_left -32.88
    set delaypcap_width 12.0
    set left [expr {$logic_left - $delaypcap_width - 0.6}]
    set logic_n {
        xeninvn 0.42 0.15 0.7 EN ENB
        xreseten 0.42 0.15 0.5 ENB DELAY
        xdetect 0.42 1 1.31 VSNS DET
        xresetshort 0.42 0.15 18.34 DET DELAY
        xinvertn 0.42 0.5 0.5 DELAY HOLDN
        xreadyn 1 0.5 0 HOLDN READY
    }
    set x $logic_left
    set logic_boxes {}
    foreach {name w l gap gate drain} $logic_n {
        set box [place_device $name sky130_fd_pr__nfet_01v8 $x $row_n \
            w $w l $l nf 1 {*}$ring topc 1 botc 0]
        dict set nbox $name $box
        lappend logic_boxes $box
        set x [expr {[lindex $box 2] + $gap}]
    }

    # Tie every N row ring to the VSS rail
    foreach box [list $fold $sinkr {*}[lmap {role box} $units {set box}] $holdgn {*}$logic_boxes] {
        lassign $box x1 y1 x2 y2
        foreach edge [list $x1 $x2] {
            via_stack $edge [expr {$y1 + 0.5}] li metal1
            paint_box metal1 [expr {$edge - 0.17}] [expr {$rail_top - 0.05}] [expr {$edge + 0.17}] [expr {$y1 + 0.5}]
        }
    }

    # Wire the fold pair: XFOLD, ten XSINK fingers, dummy
    # XFOLD keeps the outer stripe as its drain, because a dummy beside it
    # would have FOLD on both ends and netgen keeps such a device.
    lassign $fold x1 y1 x2 y2
    set middle [expr {$y1 + 0.775}]
    set gate_via [expr {$y2 + 0.2}]
    set tail_via [expr {$y2 + 0.8}]
    # Drop a sink row's source stripes to the VSS rail and raise its drain
    # stripes to the TAIL bus
    set sink_stripes {{box l sources drains} {
        upvar 1 stripe stripe wire wire signal signal rail_top rail_top \
            middle middle tail_via tail_via
        set y1 [lindex $box 1]
        foreach k $sources {
            set sx [apply $stripe $box $l $k]
            paint_box metal1 [expr {$sx - 0.115}] [expr {$rail_top - 0.05}] [expr {$sx + 0.115}] [expr {$y1 + 0.6}]
        }
        foreach k $drains {
            set sx [apply $stripe $box $l $k]
            via_stack $sx $middle metal1 metal2
            apply $wire metal2 $signal [list $sx $middle $sx $tail_via]
            via_stack $sx $tail_via metal1 metal2
            }
    }}
    apply $sink_stripes $fold 0.5 {1 3 5 7 9 11 12} {2 4 6 8 10}
    apply $bar $fold 0.5 0 10 1
    apply $dummy_tie $fold 0.5 11 right 1
    set fold_s0 [apply $stripe $fold 0.5 0]
    set fold_gate [apply $stripe $fold 0.5 1]
    via_stack $fold_s0 $middle metal1 metal2
    apply $wire metal2 $signal [list $fold_s0 $middle $fold_s0 $gate_via $fold_gate $gate_via]
    paint_box metal1 [expr {$fold_gate - 0.17}] [expr {$y2 - 0.625}] [expr {$fold_gate + 0.17}] [expr {$gate_via + 0.17}]
    via_stack $fold_gate $gate_via metal1 metal2
    set tail_left [expr {[apply $stripe $fold 0.5 2] - 0.2}]

    # Wire the rise fold pair: dummy, ten XSINKR, two XFOLDR, ten XSINKR, dummy
    lassign $sinkr x1 y1 x2 y2
    apply $sink_stripes $sinkr 1 {0 1 3 5 7 9 11 13 15 17 19 21 23 24} {2 4 6 8 10 14 16 18 20 22}
    apply $bar $sinkr 1 1 22 1
    apply $dummy_tie $sinkr 1 0 left 1
    apply $dummy_tie $sinkr 1 23 right 1
    set foldr_drain [apply $stripe $sinkr 1 12]
    paint_box metal1 [expr {$foldr_drain - 0.115}] [expr {$y1 + 0.9}] [expr {$foldr_drain + 0.115}] [expr {$y2 - 0.395}]
    via_stack $foldr_drain $middle metal1 metal2
    set foldr_gate [apply $stripe $sinkr 1 13]
    paint_box metal1 [expr {$foldr_gate - 0.17}] [expr {$y2 - 0.625}] [expr {$foldr_gate + 0.17}] [expr {$gate_via + 0.17}]
    via_stack $foldr_gate $gate_via metal1 metal2
    set tail_right [expr {[apply $stripe $sinkr 1 22] + 0.2}]
    paint_box metal1 $tail_left [expr {$y2 + 0.6}] $tail_right [expr {$y2 + 1.0}]

    # Wire the rise units: SN and RISE buses over them, GN bar above
    set sn_y [expr {$row_n + 1.45}]
    set rise_y [expr {$row_n + 2.45}]
    set repn_y [expr {$row_n + 0.7}]
    foreach {role box} $units {
        lassign $box x1 y1 x2 y2
        set s0 [apply $stripe $box 1 0]
        set s1 [apply $stripe $box 1 1]
        set s2 [apply $stripe $box 1 2]
        apply $bar $box 1 0 1 1
        if {$role eq "R"} {
            via_stack $s0 $sn_y metal1 metal2
            via_stack $s2 $sn_y metal1 metal2
            via_stack $s1 $rise_y metal1 metal2
            paint_box metal1 [expr {$s1 - 0.17}] [expr {$y2 - 0.625}] [expr {$s1 + 0.17}] [expr {$y2 + 0.6}]
        } else {
            foreach sx [list $s0 $s2] {
                paint_box metal1 [expr {$sx - 0.115}] [expr {$rail_top - 0.05}] [expr {$sx + 0.115}] [expr {$y1 + 0.6}]
            }
            paint_box metal1 [expr {$s1 - 0.115}] [expr {$y2 - 0.9}] [expr {$s1 + 0.115}] [expr {$y2 - 0.395}]
            via_stack $s1 $repn_y metal1 metal2
            set replica_x $s1
        }
    }
    set unit_top [lindex $units 1 3]
    set first_unit [lindex $units 1]
    set last_unit [lindex $units end]
    set sn_left [apply $stripe $first_unit 1 0]
    set sn_right [apply $stripe $last_unit 1 2]
    set rise_left [apply $stripe $first_unit 1 1]
    set rise_right [apply $stripe $last_unit 1 1]
    apply $wire metal2 $signal [list $sn_left $sn_y $sn_right $sn_y]
    apply $wire metal2 $signal [list $rise_left $rise_y $rise_right $rise_y]
    set gn_x [expr {[lindex $last_unit 2] + 0.25}]
    set gn_y [expr {$unit_top + 0.45}]
    paint_box metal1 [expr {$rise_left - 0.17}] [expr {$gn_y - 0.15}] [expr {$gn_x + 0.17}] [expr {$gn_y + 0.15}]
    via_stack $gn_x $gn_y metal1 metal2
    set rise_exit [apply $stripe [lindex $units 5] 1 1]

    # Set the channel tracks between the N row and the P row
    set track_pitch 0.6
    set track_first [expr {$gn_y + 0.15 + 0.3 + 0.17}]
    # DET runs on the top track, clear of DELAY, because its fall at the end
    # of a hold would otherwise kick DELAY below VSS.
    set tracks [dict create]
    foreach nets {{REPP EN} {FOLD GP ENB} {PB REPN} {SP RISE NB} {BP FOLDR DELAY} {READY VSNS} HOLDN SN DET} \
        level {0 1 2 3 4 5 6 7 8} {
        foreach net $nets {
            dict set tracks $net [expr {$track_first + $level * $track_pitch}]
        }
    }
    set row_p [expr {$track_first + 8 * $track_pitch + 1.0}]
    set gate_below [expr {$row_p - 0.45}]
    set vin_bottom [expr {$row_p + 5.21}]
    set top [expr {$vin_bottom + 1.0}]

    # Strap a P row gate contact down to a via below the row
    set gate_down {{x} {
        upvar 1 gate_below gate_below row_p row_p
        paint_box metal1 [expr {$x - 0.17}] [expr {$gate_below - 0.17}] [expr {$x + 0.17}] [expr {$row_p + 0.63}]
        via_stack $x $gate_below metal1 metal2
    }}

    # Channel taps: net, x, y where the wire leaves its device
    set taps {}
    lappend taps FOLD $fold_gate $gate_via FOLDR $foldr_gate $gate_via
    lappend taps RISE $rise_exit $rise_y SN $sn_right $sn_y

    # Wire a one-finger N row nfet: source down to the rail, gate up to a
    # via over its source, drain to a via at mid height
    # A 0.15 um gate leaves too little room for two columns between the
    # stripes, so its gate column moves out over the ring (on the P row too).
    set gate_up {{box l w} {
        upvar 1 stripe stripe rail_top rail_top
        lassign $box x1 y1 x2 y2
        set source [apply $stripe $box $l 0]
        set drain [apply $stripe $box $l 1]
        set gate [expr {$l < 0.5 ? $source - 0.2 : $source}]
        set middle [expr {$y1 + 0.475 + $w / 2.0}]
        paint_box metal1 [expr {$source - 0.115}] [expr {$rail_top - 0.05}] [expr {$source + 0.115}] [expr {$y1 + 0.6}]
        paint_box metal1 [expr {$gate - 0.17}] [expr {$y2 - 0.625}] [expr {$x1 + 0.695 + $l}] [expr {$y2 - 0.395}]
        paint_box metal1 [expr {$gate - 0.17}] [expr {$y2 - 0.625}] [expr {$gate + 0.17}] [expr {$y2 + 0.37}]
        via_stack $gate [expr {$y2 + 0.2}] metal1 metal2
        via_stack $drain $middle metal1 metal2
        return [list $gate [expr {$y2 + 0.2}] $drain $middle]
    }}

    # Wire the hold logic nfets and XHOLDGN, whose drain joins the GN riser
    foreach {name w l gap gate drain} $logic_n {
        lassign [apply $gate_up [dict get $nbox $name] $l $w] gate_x gate_y drain_x drain_y
        if {$gate ne "VSNS"} {
            lappend taps $gate $gate_x $gate_y
        }
        lappend taps $drain $drain_x $drain_y
        dict set logic_pins $name [list $gate_x $gate_y $drain_x $drain_y]
    }
    lassign [apply $gate_up $holdgn 0.15 2] gate_x gate_y drain_x drain_y
    lappend taps HOLDN $gate_x $gate_y
    apply $wire metal2 $signal [list $drain_x $drain_y $gn_x $drain_y]

    # Hold capacitors below the VSS rail, each on a VSS bar with its gate up
    # to its net's column: name, w, l, gate net, column, left edge
    lassign [dict get $nbox xeninvn] - - eninvn_right
    lassign [dict get $nbox xreseten] reseten_left
    lassign [dict get $nbox xdetect] - - detect_right
    lassign [dict get $nbox xresetshort] resetshort_left - resetshort_right
    lassign [dict get $nbox xinvertn] invertn_left
    set det_x [lindex [dict get $logic_pins xdetect] 2]
    set delay_x [lindex [dict get $logic_pins xreseten] 2]
    set ready_x [expr {($resetshort_right + $invertn_left) / 2.0}]
    set cap_left [expr {$logic_left + 0.6}]
    set capacitors [list \
        xreppcap 4 8 REPP [expr {($detect_right + $resetshort_left) / 2.0}] $cap_left \
        xdelaycap 8 8 DELAY $delay_x $cap_left \
        xdetcap 3 5 DET $det_x [expr {$det_x - 2.2}] \
        xreadycap 4 4 READY $ready_x [expr {$ready_x - 2.7}] \
        xpbcap 8 16 PB [expr {($eninvn_right + $reseten_left) / 2.0}] $cap_left]
    set cap_top [expr {$rail_bottom - 0.6}]
    foreach {name w l net column x} $capacitors {
        set y [expr {$cap_top - $w - 1.26}]
        set box [place_device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 1 {*}$ring topc 1 botc 0]
        lassign $box x1 y1 x2 y2
        paint_box metal1 $left [expr {$y1 - 0.5}] [expr {$x2 + 0.17}] [expr {$y1 + 0.3}]
        foreach edge [list $x1 $x2] {
            via_stack $edge [expr {$y1 + 0.5}] li metal1
            paint_box metal1 [expr {$edge - 0.17}] $y1 [expr {$edge + 0.17}] [expr {$y1 + 0.5}]
        }
        foreach k {0 1} {
            set sx [apply $stripe $box $l $k]
            paint_box metal1 [expr {$sx - 0.115}] $y1 [expr {$sx + 0.115}] [expr {$y1 + 0.6}]
        }
        apply $bar $box $l 0 0 1
        paint_box metal1 [expr {$column - 0.17}] [expr {$y2 - 0.625}] [expr {$column + 0.17}] [expr {$y2 + 0.37}]
        via_stack $column [expr {$y2 + 0.2}] metal1 metal2
        lappend taps $net $column [expr {$y2 + 0.2}]
        dict set cbox $name $box
        set cap_top [expr {$y1 - 1.3}]
    }
    paint_box metal1 $left [expr {$cap_top + 0.8}] [expr {$left + 0.5}] [expr {$rail_bottom + 0.1}]

    # Stand XDELAYFEED upright at the column's right edge, beside XDELAYCAP,
    # XDETCAP and XREADYCAP: drain on top to XDELAYCAP's gate, gate bar on its
    # left down to XPBCAP's gate below it, source at the foot
    # The turned cell is moved by its n-well corner, 0.265 um outside the
    # generator's box, and its wiring offsets are taken from that corner.
    lassign [dict get $cbox xdelaycap] - - delaycap_right delaycap_top
    lassign [dict get $cbox xpbcap] - - pbcap_right pbcap_top
    place_device xdelayfeed sky130_fd_pr__pfet_01v8 0 0 w 0.55 l 16 nf 1 {*}$ring topc 1 botc 0
    set feed_x -3.155
    set feed_y [expr {$delaycap_top - 17.6}]
    select cell xdelayfeed
    clockwise 270
    move to ${feed_x}um ${feed_y}um
    select clear
    paint_box metal1 [expr {$delaycap_right - 0.8}] [expr {$delaycap_top - 0.625}] [expr {$feed_x + 0.3}] [expr {$delaycap_top - 0.395}]
    paint_box metal1 $feed_x [expr {$feed_y + 17.12}] [expr {$feed_x + 2.1}] [expr {$feed_y + 17.46}]
    paint_box metal1 [expr {$feed_x + 0.66}] [expr {$pbcap_top - 0.625}] [expr {$feed_x + 0.89}] [expr {$feed_y + 1.2}]
    paint_box metal1 [expr {$pbcap_right - 0.8}] [expr {$pbcap_top - 0.625}] [expr {$feed_x + 0.89}] [expr {$pbcap_top - 0.395}]
    via_stack [expr {$feed_x + 1.6}] [expr {$feed_y + 0.265}] li metal1
    paint_box metal1 [expr {$feed_x + 1.1}] [expr {$feed_y + 0.1}] 0.67 [expr {$feed_y + 0.95}]
    via_stack 0.5 [expr {$feed_y + 0.6}] metal1 metal2
    set vin_foot [expr {$feed_y + 0.3}]

    # P row: pfets with gates down and sources up to VIN, then the NB nfets
    # Pfets on one well are kept 0.5 um apart, because at gaps from 0.53 to
    # 1.8 um their n-wells no longer merge and break nwell.2a.
    set pfets {
        xrepp 2 0.5 2 0.5
        xholdsp 4 0.15 1 0.5
        xholdbp 4 0.15 1 0.5
        xlimitp 2.75 0.5 2 2.15
        xdip 2.75 0.5 8 1.8
        xholdgp 4 0.15 1 0.5
        xmirror 1.5 1 10 0.5
        xrepbiasn 1 4 1 0.5
        xdetshort 0.42 4 1 1.0
    }
    set x 1.5
    foreach {name w l nf gap} $pfets {
        set box [place_device $name sky130_fd_pr__pfet_01v8 $x $row_p \
            w $w l $l nf $nf {*}$ring topc 0 botc 1]
        dict set pbox $name $box
        dict set plength $name $l
        set x [expr {[lindex $box 2] + $gap}]
    }
    set repbiasp [place_device xrepbiasp sky130_fd_pr__nfet_01v8 $x $row_p \
        w 1 l 4 nf 1 {*}$ring topc 1 botc 0]
    set limitn [place_device xlimitn sky130_fd_pr__nfet_01v8 [expr {[lindex $repbiasp 2] + 0.5}] \
        $row_p w 2 l 1 nf 10 {*}$ring topc 1 botc 0]

    # Filter node clamps right of the NB nfets: name, w and the node they hold.
    # Their gates come out below, so that their drains can rise into VIN.
    set clamps {xclamprepn 1 REPN xclampgp 4 GP}
    set x [expr {[lindex $limitn 2] + 0.5}]
    foreach {name w node} $clamps {
        set box [place_device $name sky130_fd_pr__nfet_01v8 $x $row_p \
            w $w l 0.15 nf 1 {*}$ring topc 0 botc 1]
        dict set cbox $name $box
        set x [expr {[lindex $box 2] + 0.5}]
    }
    set p_right [lindex $box 2]

    # Hold logic pfets left of the P row, each inverter over its nfet: name,
    # w, l, gap after, gate and drain nets
    set logic_p {
        xdelaypcap 4 10 0.5 DELAY VIN
        xeninvp 0.42 0.15 0.5 EN ENB
        xenbcap 2 1.2 0.5 ENB VIN
        xdeten 0.42 0.15 0.5 EN DET
        xdetload 0.42 19 0.5 PB DET
        xinvertp 0.42 0.5 0.5 DELAY HOLDN
        xreadyp 2 0.15 0 HOLDN READY
    }
    set x [expr {$logic_left - $delaypcap_width}]
    foreach {name w l gap gate drain} $logic_p {
        set box [place_device $name sky130_fd_pr__pfet_01v8 $x $row_p \
            w $w l $l nf 1 {*}$ring topc 0 botc 1]
        dict set pbox $name $box
        dict set plength $name $l
        set x [expr {[lindex $box 2] + $gap}]
    }

    # Raise the pfet sources into the VIN rail and tie the VIN rings
    set sources {
        xrepp {0 2} xholdsp {0} xholdbp {0} xlimitp {0 2} xholdgp {0} xmirror {0 1 3 5 7 9 10}
        xrepbiasn {0} xdetshort {0} xdelaypcap {0 1} xeninvp {0} xenbcap {0 1} xdeten {0} xdetload {0} xinvertp {0} xreadyp {0}
    }
    dict for {name list} $sources {
        set box [dict get $pbox $name]
        lassign $box x1 y1 x2 y2
        set l [dict get $plength $name]
        foreach k $list {
            set sx [apply $stripe $box $l $k]
            paint_box metal1 [expr {$sx - 0.115}] [expr {$y2 - 0.6}] [expr {$sx + 0.115}] [expr {$vin_bottom + 0.05}]
        }
        foreach edge [list $x1 $x2] {
            via_stack $edge [expr {$y2 - 0.45}] li metal1
            paint_box metal1 [expr {$edge - 0.17}] [expr {$y2 - 0.45}] [expr {$edge + 0.17}] [expr {$vin_bottom + 0.05}]
        }
    }

    # Wire XREPP as a diode
    set box [dict get $pbox xrepp]
    apply $bar $box 0.5 0 1 0
    set repp_drain [apply $stripe $box 0.5 1]
    set repp_gate [apply $stripe $box 0.5 0]
    paint_box metal1 [expr {$repp_drain - 0.115}] [expr {$row_p + 0.4}] [expr {$repp_drain + 0.115}] [expr {$row_p + 0.95}]
    apply $gate_down $repp_gate
    lappend taps REPP $repp_gate $gate_below

    # Wire a P row device's gate (first stripe) down and its drain (second
    # stripe) to a via at drain_y, and note both taps
    set gate_and_drain {{name l last gate_net drain_net drain_y} {
        upvar 1 pbox pbox bar bar stripe stripe gate_down gate_down \
            gate_below gate_below row_p row_p taps taps
        set box [dict get $pbox $name]
        apply $bar $box $l 0 $last 0
        set gate [apply $stripe $box $l 0]
        set drain [apply $stripe $box $l 1]
        # Move a 0.15 um gate's column out over the ring
        if {$l < 0.5} {
            set gate [expr {$gate - 0.2}]
            paint_box metal1 [expr {$gate - 0.17}] [expr {$row_p + 0.4}] [expr {$gate + 0.565}] [expr {$row_p + 0.63}]
        }
        apply $gate_down $gate
        via_stack $drain $drain_y metal1 metal2
        lappend taps $gate_net $gate $gate_below $drain_net $drain $drain_y
        return $box
    }}

    # Wire the hold switches and the hold logic pfets
    apply $gate_and_drain xholdsp 0.15 0 READY SP [expr {$row_p + 1.5}]
    apply $gate_and_drain xholdbp 0.15 0 READY BP [expr {$row_p + 1.5}]
    apply $gate_and_drain xholdgp 0.15 0 READY GP [expr {$row_p + 1.5}]
    # A capacitor's drain stripe is a second VIN source, so only its gate goes down.
    foreach {name w l gap gate drain} $logic_p {
        if {$drain eq "VIN"} {
            set box [dict get $pbox $name]
            apply $bar $box $l 0 0 0
            set gate_x [apply $stripe $box $l 0]
            apply $gate_down $gate_x
            lappend taps $gate $gate_x $gate_below
        } else {
            apply $gate_and_drain $name $l 0 $gate $drain [expr {$row_p + 0.835 + $w / 2.0}]
        }
    }
    set en_x [expr {[apply $stripe [dict get $pbox xeninvp] 0.15 0] - 0.2}]
    lappend taps EN $en_x $top

    # Wire XLIMITP: PB gate down, SP drain down
    set box [apply $gate_and_drain xlimitp 0.5 1 PB SP [expr {$row_p + 1.5}]]
    set pb_x [expr {([lindex $box 2] + [lindex [dict get $pbox xdip] 0]) / 2.0}]
    lappend taps PB $pb_x $top

    # Wire XDIP: FOLD bus low, SP bus high, GP gate down, ring to BP
    set box [dict get $pbox xdip]
    lassign $box x1 y1 x2 y2
    apply $bar $box 0.5 0 7 0
    set fold_bus [expr {$row_p + 1.2}]
    set sp_bus [expr {$row_p + 3.2}]
    foreach k {1 3 5 7} {
        via_stack [apply $stripe $box 0.5 $k] $fold_bus metal1 metal2
    }
    foreach k {0 2 4 6 8} {
        via_stack [apply $stripe $box 0.5 $k] $sp_bus metal1 metal2
    }
    apply $wire metal2 $signal [list [apply $stripe $box 0.5 1] $fold_bus [apply $stripe $box 0.5 7] $fold_bus]
    apply $wire metal2 $signal [list [apply $stripe $box 0.5 0] $sp_bus [apply $stripe $box 0.5 8] $sp_bus]
    set gp_gate [apply $finger $box 0.5 5]
    apply $gate_down $gp_gate
    via_stack $x1 [expr {$row_p + 1.0}] li metal2
    lappend taps FOLD [apply $stripe $box 0.5 1] $fold_bus SP [apply $stripe $box 0.5 0] $sp_bus
    lappend taps GP $gp_gate $gate_below BP $x1 [expr {$row_p + 1.0}]
    set tail_x [expr {($x2 + [lindex [dict get $pbox xholdgp] 0]) / 2.0}]

    # Wire the mirror pair: dummy, A A B B B B A A, dummy
    set box [dict get $pbox xmirror]
    lassign $box x1 y1 x2 y2
    apply $bar $box 1 1 8 0
    apply $dummy_tie $box 1 0 left 0
    apply $dummy_tie $box 1 9 right 0
    foreach k {2 8} {
        set sx [apply $stripe $box 1 $k]
        paint_box metal1 [expr {$sx - 0.115}] [expr {$row_p + 0.4}] [expr {$sx + 0.115}] [expr {$row_p + 0.95}]
    }
    set foldr_y [expr {$row_p + 1.585}]
    foreach k {4 6} {
        via_stack [apply $stripe $box 1 $k] $foldr_y metal1 metal2
    }
    apply $wire metal2 $signal [list [apply $stripe $box 1 4] $foldr_y [apply $stripe $box 1 6] $foldr_y]
    set rise_gate [apply $finger $box 1 1]
    apply $gate_down $rise_gate
    lappend taps FOLDR [apply $stripe $box 1 5] $foldr_y RISE $rise_gate $gate_below
    set vsns_x [expr {($x2 + [lindex [dict get $pbox xrepbiasn] 0]) / 2.0}]

    # Wire XREPBIASN: PB gate down, REPN drain down
    set box [apply $gate_and_drain xrepbiasn 4 0 PB REPN [expr {$row_p + 1.335}]]

    # Wire XDETSHORT: VSNS gate down, DET drain down to its track and up to
    # the DET port
    set box [apply $gate_and_drain xdetshort 4 0 VSNS DET [expr {$row_p + 1.045}]]
    set det_port [apply $stripe $box 4 1]
    apply $wire metal2 $signal [list $det_port [expr {$row_p + 1.045}] $det_port $top]
    lappend taps VSNS $vsns_x [dict get $tracks VSNS]

    # Wire the NB nfets: sources down to a VSS bar, gates up to NB
    # The bar runs on the top track's level, below the clamps' gate vias.
    set vss_bar_top [expr {$row_p - 0.8}]
    # A clamp's gate column runs down over its ring's left side, so only the
    # right side of its ring is tied.
    foreach box [list $repbiasp $limitn {*}[dict values [dict filter $cbox key xclamp*]]] {
        lassign $box x1 y1 x2 y2
        set edges [expr {$box in [list $repbiasp $limitn] ? [list $x1 $x2] : [list $x2]}]
        foreach edge $edges {
            via_stack $edge [expr {$y1 + 0.5}] li metal1
            paint_box metal1 [expr {$edge - 0.17}] [expr {$vss_bar_top - 0.05}] [expr {$edge + 0.17}] [expr {$y1 + 0.5}]
        }
    }
    lassign $repbiasp x1 y1 x2 y2
    apply $bar $repbiasp 4 0 0 1
    set s0 [apply $stripe $repbiasp 4 0]
    set s1 [apply $stripe $repbiasp 4 1]
    paint_box metal1 [expr {$s0 - 0.115}] [expr {$vss_bar_top - 0.05}] [expr {$s0 + 0.115}] [expr {$y1 + 0.6}]
    via_stack $s1 [expr {$y1 + 0.975}] metal1 metal2
    lappend taps REPP $s1 [expr {$y1 + 0.975}]
    paint_box metal1 [expr {$s0 - 0.17}] [expr {$y2 - 0.625}] [expr {$s0 + 0.17}] [expr {$y2 + 0.37}]
    via_stack $s0 [expr {$y2 + 0.2}] metal1 metal2
    set nb_left [list $s0 [expr {$y2 + 0.2}]]
    lassign $limitn x1 y1 x2 y2
    apply $bar $limitn 1 1 8 1
    apply $dummy_tie $limitn 1 0 left 1
    apply $dummy_tie $limitn 1 9 right 1
    foreach k {0 1 3 5 7 9 10} {
        set sx [apply $stripe $limitn 1 $k]
        paint_box metal1 [expr {$sx - 0.115}] [expr {$vss_bar_top - 0.05}] [expr {$sx + 0.115}] [expr {$y1 + 0.6}]
    }
    set limit_sn [expr {$y1 + 1.5}]
    foreach k {2 4 6 8} {
        via_stack [apply $stripe $limitn 1 $k] $limit_sn metal1 metal2
    }
    apply $wire metal2 $signal [list [apply $stripe $limitn 1 2] $limit_sn [apply $stripe $limitn 1 8] $limit_sn]
    set s3 [apply $stripe $limitn 1 3]
    lappend taps SN $s3 $limit_sn
    paint_box metal1 [expr {$s3 - 0.17}] [expr {$y2 - 0.625}] [expr {$s3 + 0.17}] [expr {$y2 + 0.37}]
    via_stack $s3 [expr {$y2 + 0.2}] metal1 metal2
    set nb_y [expr {$vin_bottom - 0.1}]
    set nb_x [expr {([lindex $repbiasp 2] + [lindex $limitn 0]) / 2.0}]
    set nb_drop [expr {$x2 + 0.25}]
    apply $wire metal2 $signal [list {*}$nb_left [lindex $nb_left 0] $nb_y $s3 $nb_y $s3 [expr {$y2 + 0.2}]]
    apply $wire metal2 $signal [list $s3 $nb_y $nb_drop $nb_y]
    apply $wire metal2 $signal [list $nb_x $nb_y $nb_x $top]
    lappend taps NB $nb_drop $nb_y

    # Wire the clamps: drains up into VIN, gates down to NB, sources down to
    # their nodes
    foreach {name w node} $clamps {
        set box [dict get $cbox $name]
        lassign $box x1 y1 x2 y2
        set drain [apply $stripe $box 0.15 0]
        set source [apply $stripe $box 0.15 1]
        set gate [expr {$drain - 0.2}]
        paint_box metal1 [expr {$drain - 0.115}] [expr {$y2 - 0.6}] [expr {$drain + 0.115}] [expr {$vin_bottom + 0.05}]
        paint_box metal1 [expr {$gate - 0.17}] [expr {$y1 + 0.395}] [expr {$x1 + 0.845}] [expr {$y1 + 0.625}]
        paint_box metal1 [expr {$gate - 0.17}] [expr {$gate_below - 0.17}] [expr {$gate + 0.17}] [expr {$y1 + 0.625}]
        via_stack $gate $gate_below metal1 metal2
        set source_y [expr {$y1 + 0.835 + $w / 2.0}]
        via_stack $source $source_y metal1 metal2
        lappend taps NB $gate $gate_below $node $source $source_y
    }

    # Bring the resistor terminals up through the jog levels
    set jog_low [expr {$resistor_top - 0.95}]
    set jog_high [expr {$resistor_top - 0.35}]
    foreach net {FOLD BP FOLDR GP REPP REPN GN} {
        via_stack [dict get $ends $net] $terminal_y metal1 metal2
    }
    apply $wire metal2 $signal [list [dict get $ends FOLD] $terminal_y $fold_s0 $middle]
    set cross [dict create BP [apply $stripe $fold 0.5 12] GP [apply $stripe $sinkr 1 21] \
        REPP [apply $stripe $sinkr 1 23]]
    dict for {net column} $cross {
        apply $wire metal2 $signal [list [dict get $ends $net] $terminal_y [dict get $ends $net] $jog_low $column $jog_low]
        lappend taps $net $column $jog_low
    }
    apply $wire metal2 $signal [list [dict get $ends FOLDR] $terminal_y [dict get $ends FOLDR] $jog_low \
        $foldr_drain $jog_low $foldr_drain $middle]
    apply $wire metal2 $signal [list [dict get $ends GN] $terminal_y [dict get $ends GN] $jog_low \
        $gn_x $jog_low $gn_x $gn_y]
    set repn_gap [expr {([lindex $sinkr 2] + [lindex $first_unit 0]) / 2.0}]
    apply $wire metal2 $signal [list [dict get $ends REPN] $terminal_y [dict get $ends REPN] $jog_high]
    apply $wire metal2 $signal [list $repn_gap $jog_high $replica_x $jog_high $replica_x $repn_y]
    lappend taps REPN $repn_gap $jog_high

    # Drop every tap onto its track and draw the tracks
    drop_to_tracks $taps $tracks [expr {$signal / 2.0}] 0.17

    # Place the MIM capacitors over the resistors
    set mim_top [expr {$resistor_top - 5.5}]
    set upper [expr {$mim_top - 22.4}]
    set lower [expr {$upper - 2.66 - 22.4}]
    place_device xcp sky130_fd_pr__cap_mim_m3_1 12.5 $upper w 22 l 22
    place_device xcn sky130_fd_pr__cap_mim_m3_1 37.6 $upper w 22 l 22
    place_device xcb sky130_fd_pr__cap_mim_m3_1 1.5 $lower w 22 l 22

    # Bring VSNS to XDETECT's gate on metal3 from XCB's bottom plate
    lassign [dict get $logic_pins xdetect] gate_x gate_y
    set plate_y [expr {$lower + 21.9}]
    via_stack $gate_x $gate_y metal2 metal3
    apply $wire metal3 0.5 [list 2.0 $plate_y $gate_x $plate_y $gate_x $gate_y]

    # Bring each top plate out above its box and down to metal2
    set tap_y [expr {$mim_top + 1.6}]
    set lower_tap [expr {$lower + 22.4 + 1.6}]
    foreach {column y end} [list 34.2 $tap_y GP 59.3 $tap_y GN 8.0 $lower_tap BP] {
        paint_box metal4 [expr {$column - 0.25}] [expr {$y - 2.6}] [expr {$column + 0.25}] [expr {$y + 0.25}]
        via_stack $column $y metal2 metal4
    }
    set bp [dict get $ends BP]
    apply $wire metal2 $signal [list 34.2 $tap_y [dict get $ends GP] $tap_y [dict get $ends GP] $terminal_y]
    apply $wire metal2 $signal [list 59.3 $tap_y [dict get $ends GN] $tap_y [dict get $ends GN] $terminal_y]
    apply $wire metal2 $signal [list 8.0 $lower_tap 8.0 [expr {$terminal_y - 1.0}] $bp [expr {$terminal_y - 1.0}] $bp $terminal_y]

    # Join the bottom plates on metal2 and run VSNS up to the top edge
    set spine [apply $stripe $sinkr 1 15]
    set joint [expr {$upper + 1.1}]
    via_stack 24.4 [expr {$lower + 21.0}] metal2 metal3
    via_stack 35.4 $joint metal2 metal3
    via_stack 60.5 $joint metal2 metal3
    apply $wire metal2 $signal [list 24.4 [expr {$lower + 21.0}] 24.4 [expr {$upper - 1.4}] $spine [expr {$upper - 1.4}]]
    apply $wire metal2 $signal [list $spine $joint 60.5 $joint]
    set vsns_jog [expr {$tail_via + 0.55}]
    apply $wire metal2 $signal [list $spine [expr {$upper - 1.4}] $spine $vsns_jog $vsns_x $vsns_jog $vsns_x $top]

    # Run TAIL up from its bus
    via_stack $tail_x $tail_via metal1 metal2
    apply $wire metal2 $signal [list $tail_x $tail_via $tail_x $top]

    # Draw the supply rails, edge columns and the VIN track over the resistors
    set right [expr {max($row_n_right, $p_right) + 1.75}]
    paint_box metal1 $left $rail_bottom $right $rail_top
    paint_box metal1 [expr {[lindex $repbiasp 0] - 0.3}] [expr {$vss_bar_top - 0.4}] $right $vss_bar_top
    paint_box metal1 $left $vin_bottom [expr {$right - 1.3}] $top
    set vin_y [expr {$terminal_y - 1.65}]
    paint_box metal1 0 [expr {$vin_y - 0.17}] [expr {[dict get $ends VIN] + 0.125}] [expr {$vin_y + 0.17}]
    paint_box metal1 [expr {[dict get $ends VIN] - 0.125}] $vin_y [expr {[dict get $ends VIN] + 0.125}] [expr {$terminal_y - 0.5}]
    paint_box metal2 0 $vin_foot 1.0 $top
    via_stack 0.5 $vin_y metal1 metal2
    paint_box metal2 [expr {$right - 1.0}] $rail_bottom $right $top
    foreach dx {0.3 0.7} {
        foreach y [list [expr {$rail_bottom + 0.3}] [expr {$rail_top - 0.3}]] {
            via_stack [expr {$right - 1.0 + $dx}] $y metal1 metal2
        }
        via_stack [expr {$right - 1.0 + $dx}] [expr {$vss_bar_top - 0.2}] metal1 metal2
        foreach y [list [expr {$vin_bottom + 0.3}] [expr {$top - 0.3}]] {
            via_stack $dx $y metal1 metal2
        }
    }

    # Run the VSS ends of the rest resistors into the VSS rail
    foreach name {xrest xrestr} net {FOLD FOLDR} count {14 16} {
        set sx [expr {[dict get $ends $net] + ($count - 1) * $pitch}]
        paint_box metal1 [expr {$sx - 0.125}] [expr {$resistor_top - 1.0}] [expr {$sx + 0.125}] [expr {$rail_bottom + 0.1}]
    }

    # Label the ports along the top edge
    set pads [list VIN 0.5 VSS [expr {$right - 0.5}] EN $en_x VSNS $vsns_x NB $nb_x PB $pb_x TAIL $tail_x DET $det_port]
    foreach {net column} $pads {
        set half [expr {$net eq "VIN" || $net eq "VSS" ? $power / 2.0 : 0.3}]
        set bottom [expr {$top - 2 * $half}]
        port_label $net metal2 [expr {$column - $half}] $bottom [expr {$column + $half}] $top
    }
}
