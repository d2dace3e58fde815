#!/usr/bin/env tclsh
# Known-answer tests of the model fitting

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]

set failures 0
set passes 0

proc check {name condition {detail ""}} {
    global failures passes
    if {$condition} {
        incr passes
        puts "pass $name"
    } else {
        incr failures
        puts "FAIL $name $detail"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# write a scratch file
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_[pid]]
file mkdir $scratch
proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# tables and values
set rows [fit::table [scratch_file table " x y\n 1 2\n 3 4\n"] 2]
check table_rows [expr {$rows eq {{1.0 2.0} {3.0 4.0}}}] $rows
check table_missing [fails {fit::table [file join $scratch absent]}]
check table_garbled [fails {fit::table [scratch_file garbled " x y\n 1 nan_here\n"]}]
check table_short_row [fails {fit::table [scratch_file short " x y\n 1 2\n 3\n"] 2}]
check table_empty [fails {fit::table [scratch_file empty " x y\n"]}]
set values [fit::values [scratch_file values "a = 1.5\nb = -2e-3\n"]]
check values_read [expr {[fit::value $values b] == -2e-3}]
check values_absent [fails {fit::value $values c}]
check values_garbled [fails {fit::values [scratch_file bad "a = one\n"]}]

# interpolation and resampling, against a known line
set line {{0 0} {1 10} {3 30}}
check interpolate_mid [near [fit::interpolate $line 2] 20 1e-9]
check interpolate_clamp [expr {[fit::interpolate $line 5] == 30}]
check resample [expr {[fit::resample $line {0.5 1 2.5 4}] eq {5.0 10 25.0 30}}] [fit::resample $line {0.5 1 2.5 4}]

# straight line, both slopes
lassign [fit::line {0 1 2} {1 3 5}] slope intercept
check line_rising [expr {[near $slope 2 1e-9] && [near $intercept 1 1e-9]}]
lassign [fit::line {0 1 2} {5 3 1}] slope intercept
check line_falling [expr {[near $slope -2 1e-9] && [near $intercept 5 1e-9]}]
check line_one_point [fails {fit::line {1} {2}}]

# simplex on a shifted bowl
proc bowl {point} {
    lassign $point x y
    return [expr {($x - 3) ** 2 + 10 * ($y + 1) ** 2}]
}
lassign [fit::simplex bowl {0 0} {1 1}] point cost
check simplex_bowl [expr {[near [lindex $point 0] 3 1e-3] && [near [lindex $point 1] -1 1e-3]}] $point

# amplifier: outputs of a known pair, gain and down limit, each tail
# balanced by bisection on the common source
set known [dict create mirror_gain 2.0 up_max 1.0 down_max 80e-6 is_pair 1.3e-5 vt_pair 0.35 n_pair 1.3]
set ut 0.02585
proc balance {amplifier ut reference feedback total} {
    set pair [list [dict get $amplifier is_pair] [dict get $amplifier vt_pair] [dict get $amplifier n_pair]]
    set low -1.0
    set high 1.0
    for {set k 0} {$k < 80} {incr k} {
        set source [expr {0.5 * ($low + $high)}]
        set current [expr {[fit::pair_current $pair $ut $reference $source] + [fit::pair_current $pair $ut $feedback $source]}]
        if {$current > $total} {
            set low $source
        } else {
            set high $source
        }
    }
    return [expr {0.5 * ($low + $high)}]
}
set extras {0 5e-6 10e-6 20e-6 40e-6}
set inputs {}
foreach extra $extras {
    set rows {}
    for {set step -30} {$step <= 30} {incr step} {
        set vd [expr {$step * 0.01}]
        set source [balance $known $ut 0.6 [expr {0.6 + $vd}] [expr {0.5e-6 + $extra}]]
        lassign [fit::sides $known $ut 0.6 [expr {0.6 + $vd}] $source] up down
        lappend rows [list $vd [expr {$up - $down}] $source]
    }
    lappend inputs $rows
}
set amplifier [fit::amplifier $extras $inputs]
check amplifier_gain [near [dict get $amplifier mirror_gain] 2.0 0.01] [dict get $amplifier mirror_gain]
check amplifier_rest [near [dict get $amplifier tail_rest] 0.5e-6 0.02] [dict get $amplifier tail_rest]
check amplifier_down_limit [near [dict get $amplifier down_max] 80e-6 0.05] [dict get $amplifier down_max]
check amplifier_up_free [expr {[dict get $amplifier up_max] == 1.0}]
set flat [lrepeat 5 [lrepeat 61 {0 0 0.3}]]
check amplifier_dead [fails {fit::amplifier $extras $flat}]
set pair [fit::pair $ut 0.6 $extras $inputs 0.5e-6]
check pair_rms [expr {[dict get $pair rms_log] < 0.01}] [dict get $pair rms_log]
check pair_threshold [near [dict get $pair vt_pair] 0.35 0.02] [dict get $pair vt_pair]
check pair_slope [near [dict get $pair n_pair] 1.3 0.02] [dict get $pair n_pair]
lassign [fit::sides $known $ut 0.6 0.7 0.2] up down
check sides_order [expr {$up > $down}]
lassign [fit::sides $known $ut 0.7 0.6 0.2] up down
check sides_order_swapped [expr {$up < $down}]

# sink scale: a known scale's current ratio comes back; a ratio out of range fails
set ratio [expr {tanh(0.12 / 0.08) / tanh(0.226 / 0.08)}]
check sink_scale [near [fit::sink_scale 0.12 0.226 $ratio] 0.08 1e-6]
check sink_scale_range [fails {fit::sink_scale 0.12 0.226 1.2}]
lassign [fit::booster_sink 0.12 0.226 20e-6 [expr {20e-6 * $ratio}] 0.05] scale dead
check booster_sink_live [expr {[near $scale 0.08 1e-6] && !$dead}] $scale
lassign [fit::booster_sink 0.12 0.226 0.1e-6 0.02e-6 0.05] scale dead
check booster_sink_dead [expr {$scale == 0.05 && $dead}] $scale

# output resistance: currents from known Early voltages, crossing both ways
set rows {}
for {set k 0} {$k <= 80} {incr k} {
    set gate [expr {0.1 + 0.02 * $k}]
    set up [expr {0.5e-6 * (1 + (1.8 - $gate) / 30.0)}]
    set down [expr {0.5e-6 * (1 + $gate / 15.0)}]
    lappend rows [list $gate [expr {$up - $down}]]
}
set early [fit::early $rows 1.8 2.0 0.5e-6]
check early_up [near [dict get $early va_up] 30 0.02] [dict get $early va_up]
check early_down [near [dict get $early va_down] 15 0.02] [dict get $early va_down]
set reversed {}
foreach row $rows {
    lappend reversed [list [lindex $row 0] [expr {-[lindex $row 1]}]]
}
check early_wrong_sign [fails {fit::early $reversed 1.8 2.0 0.5e-6}]

# booster: waveforms from known parameters come back
set times [fit::booster_times]
set deltas {0.03 0.1 0.15 0.2 0.25}
set truth {30.0 0.14 0.04 0.8e-6 20e-9}
set waves {}
foreach delta $deltas {
    lappend waves [fit::booster_response $truth $delta 20e-9 $times]
}
set booster [fit::booster $deltas 20e-9 $times $waves]
check booster_cap [near [dict get $booster cap] 30e-6 0.05] [dict get $booster cap]
check booster_on [near [dict get $booster on] 0.14 0.05] [dict get $booster on]
check booster_tau [near [dict get $booster tau] 0.8e-6 0.05] [dict get $booster tau]
check booster_charge [near [dict get $booster charge] 20e-9 0.2] [dict get $booster charge]
set fast [fit::booster_response {30.0 0.14 0.04 0.8e-6 10e-9} 0.2 20e-9 {0 10e-9 20e-9 30e-9}]
set slow [fit::booster_response {30.0 0.14 0.04 0.8e-6 40e-9} 0.2 20e-9 {0 10e-9 20e-9 30e-9}]
check booster_lag_order [expr {[lindex $fast end] > [lindex $slow end]}]

# pass device: points from known EKV parameters come back
set truth {1e-3 0.7 1.9 0.5 0.4 0.03}
set rows {}
foreach vsd {0.05 0.2 0.35 0.5 0.65} {
    for {set k 0} {$k < 66} {incr k} {
        set vsg [expr {0.3 + 0.02 * $k}]
        lappend rows [list $vsg [fit::pass_current $truth $ut $vsg $vsd] $vsd]
    }
}
set pass [fit::pass $ut $rows]
check pass_rms [expr {[dict get $pass rms_log] < 0.01}] [dict get $pass rms_log]
set fitted [list [dict get $pass is_pass] [dict get $pass vth_pass] [dict get $pass n_pass] \
    [dict get $pass lambda_pass] [dict get $pass theta_pass] [dict get $pass sigma_pass]]
check pass_current_1ma [near [fit::pass_current $fitted $ut 0.8 0.4] [fit::pass_current $truth $ut 0.8 0.4] 0.02]
check pass_too_few [fails {fit::pass $ut [lrange $rows 0 5]}]

# mirror lags: events from known lags come back
set floor 0.25e-6
set events {}
foreach depth {-0.15 0.15} {
    set times {}
    set ups {}
    set downs {}
    for {set t 0} {$t < 400e-9} {set t [expr {$t + 1e-9}]} {
        lappend times $t
        set fraction [expr {min($t / 5e-9, 1)}]
        set source [expr {0.3 - 0.18 * (1 - exp(-$t / 8e-9))}]
        lassign [fit::sides $known $ut 0.6 [expr {0.6 + $fraction * $depth}] $source] up down
        lappend ups $up
        lappend downs $down
    }
    set up [fit::lag_response 2e-12 0.8 $floor [lindex $ups 0] $ups $times]
    set down [fit::lag_response 5e-13 0.9 $floor [lindex $downs 0] $downs $times]
    set measured {}
    foreach u $up d $down {
        lappend measured [expr {$u - $d}]
    }
    lappend events [list $times $measured $ups $downs]
}
set lags [fit::mirror $events $floor]
check mirror_fit [expr {[dict get $lags lag_rms] < 0.01}] [dict get $lags lag_rms]

file delete -force $scratch
puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
