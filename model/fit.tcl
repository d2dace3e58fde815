# Kildo model fitting

namespace eval fit {}

# Read a whitespace table with one header line into a list of rows
proc fit::table {path {columns 0}} {
    if {![file exists $path]} {
        error "missing table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach field $line {
            if {![string is double -strict $field]} {
                error "unreadable field '$field' in $path"
            }
            lappend row [expr {double($field)}]
        }
        if {$columns > 0 && [llength $row] != $columns} {
            error "row of [llength $row] fields in $path, expected $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no data in $path"
    }
    return $rows
}

# Read "name = value" lines into a dict
proc fit::values {path} {
    if {![file exists $path]} {
        error "missing values $path"
    }
    set handle [open $path]
    set result [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable value $name = $value in $path"
            }
            dict set result $name [expr {double($value)}]
        }
    }
    close $handle
    return $result
}

# Pick a named value, failing when it is absent
proc fit::value {values name} {
    if {![dict exists $values $name]} {
        error "no value $name"
    }
    return [dict get $values $name]
}

# Linear interpolation of column y against ascending column x
proc fit::interpolate {rows x {column 1}} {
    set previous {}
    foreach row $rows {
        set xr [lindex $row 0]
        if {$xr >= $x} {
            if {$previous eq ""} {
                return [lindex $row $column]
            }
            set x0 [lindex $previous 0]
            set y0 [lindex $previous $column]
            set y1 [lindex $row $column]
            if {$xr == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($xr - $x0)}]
        }
        set previous $row
    }
    return [lindex $previous $column]
}

# Least-squares straight line, returning slope and intercept
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} {
        error "a line needs two distinct x values"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Nelder-Mead minimum of a command over a start point and step sizes
proc fit::simplex {cost start steps {iterations 600}} {
    set count [llength $start]
    set points [list $start]
    for {set k 0} {$k < $count} {incr k} {
        set point $start
        lset point $k [expr {[lindex $start $k] + [lindex $steps $k]}]
        lappend points $point
    }
    set costs {}
    foreach point $points {
        lappend costs [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # order the simplex
        set order [lsort -real -indices $costs]
        set sorted_points {}; set sorted_costs {}
        foreach k $order {
            lappend sorted_points [lindex $points $k]
            lappend sorted_costs [lindex $costs $k]
        }
        set points $sorted_points
        set costs $sorted_costs
        set best [lindex $costs 0]
        set worst [lindex $costs end]
        if {abs($worst - $best) <= 1e-10 * (abs($best) + 1e-30)} {
            break
        }

        # reflect the worst point through the centroid of the others
        set centroid {}
        for {set k 0} {$k < $count} {incr k} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $k]}]
            }
            lappend centroid [expr {$sum / $count}]
        }
        set worst_point [lindex $points end]
        set reflected [fit::blend $centroid $worst_point -1.0]
        set reflected_cost [{*}$cost $reflected]
        if {$reflected_cost < $best} {
            set expanded [fit::blend $centroid $worst_point -2.0]
            set expanded_cost [{*}$cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded; lset costs end $expanded_cost
            } else {
                lset points end $reflected; lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected; lset costs end $reflected_cost
        } else {
            set contracted [fit::blend $centroid $worst_point 0.5]
            set contracted_cost [{*}$cost $contracted]
            if {$contracted_cost < $worst} {
                lset points end $contracted; lset costs end $contracted_cost
            } else {
                # shrink towards the best point
                set best_point [lindex $points 0]
                for {set j 1} {$j <= $count} {incr j} {
                    set point [fit::blend $best_point [lindex $points $j] 0.5]
                    lset points $j $point
                    lset costs $j [{*}$cost $point]
                }
            }
        }
    }
    set k [lindex [lsort -real -indices $costs] 0]
    return [list [lindex $points $k] [lindex $costs $k]]
}

# Point centroid + factor * (other - centroid)
proc fit::blend {centroid other factor} {
    set result {}
    foreach c $centroid o $other {
        lappend result [expr {$c + $factor * ($o - $c)}]
    }
    return $result
}

# Amplifier: mirror gain, resting tail and output limits from the saturated
# output currents
proc fit::amplifier {extras inputs} {
    set ups {}; set downs {}
    foreach extra $extras rows $inputs {
        lappend ups [lindex $rows end 1]
        lappend downs [expr {-[lindex $rows 0 1]}]
    }

    # fit the gain on all but the largest tail, where the output compresses
    lassign [fit::line [lrange $extras 0 end-1] [lrange $ups 0 end-1]] gain intercept
    if {$gain <= 0 || $intercept <= 0} {
        error "amplifier output does not grow with its tail (gain $gain, intercept $intercept)"
    }
    set rest [expr {$intercept / $gain}]

    # compress each side to meet the largest tail's measured output
    set limits {}
    foreach measured [list [lindex $ups end] [lindex $downs end]] {
        set ideal [expr {$gain * ($rest + [lindex $extras end])}]
        set ratio [expr {$ideal / $measured}]
        if {$ratio <= 1.01} {
            lappend limits 1.0
        } else {
            lappend limits [expr {$ideal / pow(pow($ratio, 4) - 1, 0.25)}]
        }
    }

    return [dict create mirror_gain $gain tail_rest $rest up_max [lindex $limits 0] \
        down_max [lindex $limits 1]]
}

# Pair device current (A) in the model's EKV form, gate and source to ground
proc fit::pair_current {pair ut gate source} {
    lassign $pair is vt n
    set q [fit::softplus [expr {(($gate - $vt) / $n - $source) / (2 * $ut)}]]
    return [expr {$is * $q * $q}]
}

proc fit::pair_cost {ut points point} {
    lassign $point log_is vt log_n
    set pair [list [expr {exp($log_is)}] $vt [expr {exp($log_n)}]]
    set cost 0.0
    foreach {reference feedback source total} $points {
        set model [expr {[fit::pair_current $pair $ut $reference $source] + [fit::pair_current $pair $ut $feedback $source]}]
        if {$model <= 0} {
            return 1e30
        }
        set cost [expr {$cost + log($model / $total) ** 2}]
    }
    return $cost
}

# Pair: EKV parameters from the common source voltage that carries each known
# tail at each input; rows are {vd output source} with REF at reference
proc fit::pair {ut reference extras inputs rest} {
    set points {}
    foreach extra $extras rows $inputs {
        foreach row $rows {
            lassign $row vd - source
            lappend points $reference [expr {$reference + $vd}] $source [expr {$rest + $extra}]
        }
    }
    set start [list [expr {log(1e-6)}] 0.4 [expr {log(1.3)}]]
    set steps {1.0 0.05 0.1}
    set cost [list fit::pair_cost $ut $points]
    lassign [fit::simplex $cost $start $steps 600] point error
    lassign [fit::simplex $cost $point $steps 600] point error
    lassign $point log_is vt log_n
    return [dict create is_pair [expr {exp($log_is)}] vt_pair $vt n_pair [expr {exp($log_n)}] \
        rms_log [expr {sqrt($error / ([llength $points] / 4))}]]
}

# Amplifier sides' currents (A) from the pair's gates and common source, in
# the model's form
proc fit::sides {amplifier ut reference feedback source} {
    set pair [list [dict get $amplifier is_pair] [dict get $amplifier vt_pair] [dict get $amplifier n_pair]]
    set result {}
    foreach gate [list $feedback $reference] limit {up_max down_max} {
        set ideal [expr {[dict get $amplifier mirror_gain] * [fit::pair_current $pair $ut $gate $source]}]
        lappend result [expr {$ideal / pow(1 + pow($ideal / [dict get $amplifier $limit], 4), 0.25)}]
    }
    return $result
}

# Sink voltage scale of the tail sinks, vs in tanh(V / vs), from the ratio of
# their currents at a low and a high TAIL voltage
proc fit::sink_scale {low high ratio} {
    if {$ratio <= $low / $high || $ratio >= 1} {
        error "sink current ratio $ratio is outside ([expr {$low / $high}], 1)"
    }
    set small 1e-3
    set large 10.0
    for {set k 0} {$k < 100} {incr k} {
        set scale [expr {sqrt($small * $large)}]
        if {tanh($low / $scale) / tanh($high / $scale) > $ratio} {
            set small $scale
        } else {
            set large $scale
        }
    }
    return [expr {sqrt($small * $large)}]
}

# Sink scale of one booster from its excess over rest at the high and the low
# TAIL voltage. A booster that adds under 0.5 uA has no current of its own to
# scale, so it takes the fallback; the second value says whether it did.
proc fit::booster_sink {low high excess_high excess_low fallback} {
    if {$excess_high < 0.5e-6} {
        return [list $fallback 1]
    }
    return [list [fit::sink_scale $low $high [expr {$excess_low / $excess_high}]] 0]
}

# Times after a booster step at which the fit compares: 2 ns apart over the
# rise, 20 ns apart over the filter's decay
proc fit::booster_times {} {
    set times {}
    for {set t 0} {$t < 200e-9} {set t [expr {$t + 2e-9}]} {
        lappend times $t
    }
    for {} {$t <= 3e-6} {set t [expr {$t + 20e-9}]} {
        lappend times $t
    }
    return $times
}

# Amplifier output resistance split between its two mirrors, from the output
# current against GATE with the pair balanced: crossing and slope
proc fit::early {rows vin gain tail} {
    set crossing {}
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $previous 1] > 0 && [lindex $row 1] <= 0} {
            set x0 [lindex $previous 0]; set y0 [lindex $previous 1]
            set x1 [lindex $row 0]; set y1 [lindex $row 1]
            set crossing [expr {$x0 + $y0 * ($x1 - $x0) / ($y0 - $y1)}]
            break
        }
        set previous $row
    }
    if {$crossing eq "" || $crossing <= 0.2 || $crossing >= $vin - 0.2} {
        error "amplifier output has no balance between the rails"
    }
    set slope [expr {([fit::interpolate $rows [expr {$crossing + 0.1}]] - [fit::interpolate $rows [expr {$crossing - 0.1}]]) / 0.2}]
    if {$slope >= 0} {
        error "amplifier output conductance is not positive"
    }

    # up / va_up + down / va_down = conductance, with up = down at the crossing
    set total [expr {-2 * $slope / ($gain * $tail)}]
    set inverse_up [expr {$total * $crossing / $vin}]
    set inverse_down [expr {$total - $inverse_up}]
    return [dict create va_up [expr {1 / $inverse_up}] va_down [expr {1 / $inverse_down}]]
}

# One side of the amplifier settling through its mirrors towards its
# targets, in the model's form: rate = (current + floor) ^ power / lag,
# current in A
proc fit::lag_response {lag power floor start targets times} {
    set current $start
    set previous [lindex $times 0]
    set result {}
    foreach t $times target $targets {
        set h [expr {$t - $previous}]
        if {$h > 0} {
            set rate [expr {pow(max($current, 0) + $floor, $power) / $lag}]
            set current [expr {($current + $h * $rate * $target) / (1 + $h * $rate)}]
        }
        set previous $t
        lappend result $current
    }
    return $result
}

# Squared error, normalised to each event's swing, of the change in the net
# output after an event; each event is {times measured up_targets down_targets}
proc fit::lag_cost {events floor point} {
    lassign $point log_up power_up log_down power_down
    set cost 0.0
    foreach event $events {
        lassign $event times measured ups downs
        set swing [expr {abs([lindex $measured end] - [lindex $measured 0])}]
        set up [fit::lag_response [expr {exp($log_up)}] $power_up $floor [lindex $ups 0] $ups $times]
        set down [fit::lag_response [expr {exp($log_down)}] $power_down $floor [lindex $downs 0] $downs $times]
        set offset [expr {[lindex $measured 0] - [lindex $up 0] + [lindex $down 0]}]
        foreach u $up d $down value $measured {
            set cost [expr {$cost + (($u - $d + $offset - $value) / $swing) ** 2}]
        }
    }
    return $cost
}

# Mirror lags of the two sides, fitted to the output after the pair's input
# and the tail step together
proc fit::mirror {events floor} {
    set start [list [expr {log(1e-11)}] 0.7 [expr {log(1e-11)}] 0.7]
    set steps {1.0 0.1 1.0 0.1}
    set cost [list fit::mirror_guarded $events $floor]
    lassign [fit::simplex $cost $start $steps 300] point error
    lassign [fit::simplex $cost $point $steps 300] point error
    lassign $point log_up power_up log_down power_down
    set count 0
    foreach event $events {
        incr count [llength [lindex $event 0]]
    }
    return [dict create lag_up [expr {exp($log_up)}] lag_up_power $power_up \
        lag_down [expr {exp($log_down)}] lag_down_power $power_down \
        lag_rms [expr {sqrt($error / $count)}]]
}

proc fit::mirror_guarded {events floor point} {
    lassign $point - power_up - power_down
    if {$power_up < 0.2 || $power_up > 1.5 || $power_down < 0.2 || $power_down > 1.5} {
        return 1e30
    }
    return [fit::lag_cost $events $floor $point]
}

# Booster side: tail current in uA against time for one VSNS step of height
# delta (V, towards the side's own direction) with a linear edge of length
# edge, from the model's own equations: high-pass, exponential law to the
# cap, fold lag
proc fit::booster_response {parameters delta edge times} {
    lassign $parameters cap on slope tau charge
    set floor 0.01
    set resting [expr {1.0 / (1.0 + exp(min($on / $slope, 700)))}]
    set current 0.0
    set previous 0.0
    set result {}
    foreach t $times {
        # sense node: the edge's ramp through the high-pass, then its decay
        if {$t <= 0} {
            set sense 0.0
        } elseif {$t <= $edge} {
            set sense [expr {$delta / $edge * $tau * (1 - exp(-$t / $tau))}]
        } else {
            set sense [expr {$delta / $edge * $tau * (1 - exp(-$edge / $tau)) * exp(-($t - $edge) / $tau)}]
        }
        set x [expr {exp(min(($sense - $on) / $slope, 700))}]
        set target [expr {$cap * ($x / (1 + $x) - $resting)}]

        # backward Euler on the lag, whose rate follows the present current
        set h [expr {$t - $previous}]
        if {$h > 0} {
            set rate [expr {(max($current, 0) + $floor) / $charge}]
            set current [expr {($current + $h * $rate * $target) / (1 + $h * $rate)}]
        }
        set previous $t
        lappend result $current
    }
    return $result
}

# Squared error of a booster side against measured steps
proc fit::booster_cost {deltas edge times measured point} {
    lassign $point log_cap on log_slope log_tau log_charge
    set parameters [list [expr {exp($log_cap)}] $on [expr {exp($log_slope)}] \
        [expr {exp($log_tau)}] [expr {exp($log_charge)}]]
    set cost 0.0
    foreach delta $deltas wave $measured {
        foreach model [fit::booster_response $parameters $delta $edge $times] value $wave {
            set cost [expr {$cost + ($model - $value) ** 2}]
        }
    }
    return $cost
}

# Booster side: cap (uA), turn-on (V), slope (V), filter time constant (s)
# and fold charge (uA s) fitted to the tail's excess over rest
proc fit::booster {deltas edge times measured} {
    set peaks {}
    foreach wave $measured {
        set peak 0.0
        foreach value $wave {
            set peak [expr {max($peak, $value)}]
        }
        lappend peaks $peak
    }
    set largest [tcl::mathfunc::max {*}$peaks]
    if {$largest < 0.1} {
        set largest 0.1
    }

    # start from the peaks' logit against the step, under a cap above the largest
    set cap [expr {1.25 * $largest}]
    set xs {}; set ys {}
    foreach delta $deltas peak $peaks {
        if {$peak > 0.02 * $cap} {
            lappend xs $delta
            lappend ys [expr {log($peak / ($cap - $peak))}]
        }
    }
    set on 0.15
    set slope 0.04
    if {[llength $xs] >= 2} {
        lassign [fit::line $xs $ys] gradient intercept
        if {$gradient > 0} {
            set slope [expr {1.0 / $gradient}]
            set on [expr {-$intercept * $slope}]
        }
    }
    set start [list [expr {log($cap)}] $on [expr {log($slope)}] [expr {log(0.6e-6)}] [expr {log(0.3e-6)}]]
    set steps {0.3 0.05 0.3 0.3 0.5}
    set cost [list fit::booster_cost $deltas $edge $times $measured]
    lassign [fit::simplex $cost $start $steps 400] point error
    lassign [fit::simplex $cost $point $steps 400] point error
    lassign $point log_cap on log_slope log_tau log_charge
    set count 0
    foreach wave $measured {
        incr count [llength $wave]
    }
    return [dict create cap [expr {1e-6 * exp($log_cap)}] on $on slope [expr {exp($log_slope)}] \
        tau [expr {exp($log_tau)}] charge [expr {exp($log_charge)}] \
        rms_ua [expr {sqrt($error / $count)}]]
}

# Pass device current (A) in the model's EKV form
proc fit::pass_current {parameters ut vsg vsd} {
    lassign $parameters is vth n lambda theta sigma
    set vp [expr {($vsg - $vth + $sigma * min(max($vsd, 0), 1)) / $n}]
    set qf [fit::softplus [expr {$vp / (2 * $ut)}]]
    set qr [fit::softplus [expr {($vp - $vsd) / (2 * $ut)}]]
    return [expr {$is * ($qf * $qf - $qr * $qr) * (1 + $lambda * min(max($vsd, 0), 1)) / (1 + $theta * 2 * $ut * $qf)}]
}

proc fit::softplus {x} {
    if {$x > 40} {
        return $x
    }
    return [expr {log(1 + exp($x))}]
}

proc fit::pass_cost {ut points point} {
    lassign $point log_is vth log_n lambda log_theta sigma
    if {$lambda < 0 || $sigma < 0} {
        return 1e30
    }
    set parameters [list [expr {exp($log_is)}] $vth [expr {exp($log_n)}] $lambda [expr {exp($log_theta)}] $sigma]
    set cost 0.0
    foreach {vsg vsd current} $points {
        set model [fit::pass_current $parameters $ut $vsg $vsd]
        if {$model <= 0} {
            return 1e30
        }
        set cost [expr {$cost + log($model / $current) ** 2}]
    }
    return $cost
}

# Pass device: EKV parameters fitted on log current over the points
# (VSG, VSD, current) that carry 20 uA to 30 mA, the load range
proc fit::pass {ut rows} {
    set points {}
    foreach row $rows {
        lassign $row vsg current vsd
        if {$current >= 20e-6 && $current <= 30e-3} {
            lappend points $vsg $vsd $current
        }
    }
    if {[llength $points] < 30} {
        error "too few pass device points to fit"
    }
    set start [list [expr {log(5e-3)}] 0.5 [expr {log(1.3)}] 0.1 [expr {log(0.5)}] 0.05]
    set steps {0.5 0.05 0.1 0.05 0.5 0.03}
    set cost [list fit::pass_cost $ut $points]
    lassign [fit::simplex $cost $start $steps 800] point error
    lassign [fit::simplex $cost $point $steps 800] point error
    lassign $point log_is vth log_n lambda log_theta sigma
    return [dict create is_pass [expr {exp($log_is)}] vth_pass $vth n_pass [expr {exp($log_n)}] \
        lambda_pass $lambda theta_pass [expr {exp($log_theta)}] sigma_pass $sigma \
        rms_log [expr {sqrt($error / ([llength $points] / 3))}]]
}

# Values of column 1 at ascending times, in one pass over ascending rows
proc fit::resample {rows times} {
    set result {}
    set index 0
    set last [expr {[llength $rows] - 1}]
    foreach t $times {
        while {$index < $last && [lindex $rows [expr {$index + 1}] 0] < $t} {
            incr index
        }
        set row [lindex $rows $index]
        if {$index == $last || $t <= [lindex $row 0]} {
            lappend result [lindex $row 1]
            continue
        }
        set next [lindex $rows [expr {$index + 1}]]
        set t0 [lindex $row 0]
        set t1 [lindex $next 0]
        set y0 [lindex $row 1]
        set y1 [lindex $next 1]
        lappend result [expr {$t1 == $t0 ? $y1 : $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}
