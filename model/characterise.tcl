#!/usr/bin/env tclsh
# Kildo model characterisation

set root [pwd]
source [file join $root model fit.tcl]

proc fail {message} {
    puts "Error: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
cd $work

# Write a template with its placeholders filled
proc instantiate {template target substitutions} {
    set handle [open $template]
    set text [string map $substitutions [read $handle]]
    close $handle
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
}

# Run decks side by side, one ngspice thread each, and fail on any error
proc simulate {decks} {
    set commands {}
    foreach deck $decks {
        lappend commands "ngspice -b $deck.sp > $deck.log 2>&1 &"
    }
    puts "simulating [join $decks {, }]"
    if {[catch {exec sh -c "[join $commands { }] wait"} message]} {
        fail "ngspice did not run: $message"
    }
    foreach deck $decks {
        set handle [open $deck.log]
        set log [read $handle]
        close $handle
        foreach line [split $log \n] {
            if {[regexp {^Error} $line]} {
                fail "$deck: $line"
            }
        }
        if {![string match "*Simulation executed*" $log]} {
            fail "$deck: ngspice stopped before its end"
        }
    }
}

# Read the figures that a deck echoed
proc figures {deck} {
    return [fit::values $deck.log]
}

# Set up the run folder
set spiceinit [open .spiceinit w]
puts $spiceinit "set num_threads=1\nset ngbehavior=hsa"
close $spiceinit
set substitutions [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]
foreach deck {amp pass step} {
    instantiate [file join $root model $deck.spice] $deck.sp $substitutions
}
set boost_high 0.226
set boost_low 0.12
instantiate [file join $root model boost.spice] boost.sp [concat $substitutions \
    [list @TAIL_V@ $boost_high @TAIL_FILE@ boost_tail]]
instantiate [file join $root model boost.spice] boost_low.sp [concat $substitutions \
    [list @TAIL_V@ $boost_low @TAIL_FILE@ boost_tail_low]]

# Simulate the blocks and the transistors' load step
simulate {boost boost_low amp step pass}

# Fit the amplifier
set extras {0 5e-6 10e-6 20e-6 40e-6}
set inputs {}
foreach extra $extras {
    lappend inputs [fit::table amp_in_$extra 3]
}
set amplifier [fit::amplifier $extras $inputs]
set gain [dict get $amplifier mirror_gain]
set rest [dict get $amplifier tail_rest]
set amplifier [dict merge $amplifier [fit::early [fit::table amp_out 2] $vdd $gain $rest]]
puts "fitting the pair"
set pair_fit [fit::pair $ut 0.6 $extras $inputs $rest]
foreach name {is_pair vt_pair n_pair} {
    dict set amplifier $name [dict get $pair_fit $name]
}

# Fit the mirror lags to the output after the input and tail steps, with the
# pair's common source as simulated
set rows [fit::table amp_step 3]
set events {}
foreach start {1e-6 3e-6} depth {-0.15 0.15} {
    set times {}
    for {set t $start} {$t < $start + 400e-9} {set t [expr {$t + 1e-9}]} {
        lappend times $t
    }
    set sources [fit::resample [lmap row $rows {list [lindex $row 0] [lindex $row 2]}] $times]
    set ups {}
    set downs {}
    foreach t $times source $sources {
        set fraction [expr {min(($t - $start) / 5e-9, 1)}]
        lassign [fit::sides $amplifier $ut 0.6 [expr {0.6 + $fraction * $depth}] $source] up down
        lappend ups $up
        lappend downs $down
    }
    lappend events [list $times [fit::resample $rows $times] $ups $downs]
}
puts "fitting the mirror lags"
set lags [fit::mirror $events [expr {0.5 * $rest}]]
foreach name {lag_up lag_up_power lag_down lag_down_power} {
    dict set amplifier $name [dict get $lags $name]
}

# Take the supply current less what the model's own branches draw at rest
set operating [fit::values amp_op.txt]
dict set amplifier iq_core [expr {max([fit::value $operating supply_i] - $rest * (1 + $gain / 2), 0)}]
dict set amplifier vbias [fit::value $operating ibias_v]
dict set amplifier tail_at_rest [fit::value $operating tail_v]

# Take the Miller network and the pin capacitances
set omega_low [expr {2 * acos(-1) * 1e4}]
set omega_mid [expr {2 * acos(-1) * 1e6}]
set omega_high [expr {2 * acos(-1) * 1e7}]
lassign [lindex [fit::table miller_low 5] 0] - - gate_imag - out_imag
set cc [expr {abs($gate_imag) / $omega_low}]
lassign [lindex [fit::table miller_high 3] 0] - real imag
set rz [expr {$real / ($real * $real + $imag * $imag)}]
lassign [lindex [fit::table gate_pin 3] 0] - - imag
set network [dict create cc $cc rz $rz c_amp [expr {max(abs($imag) / $omega_low - $cc, 0)}]]
set sense [expr {max(abs($out_imag) / $omega_low - $cc, 0)}]
dict set network c_sense_rise [expr {$sense / 3}]
dict set network c_sense_dip [expr {2 * $sense / 3}]
lassign [lindex [fit::table fb_pin 3] 0] - - imag
set c_fb [expr {abs($imag) / $omega_mid}]
lassign [lindex [fit::table ref_pin 3] 0] - - imag
dict set network c_pair $c_fb
dict set network c_ref [expr {max(abs($imag) / $omega_mid - 2 * $c_fb, 0)}]
lassign [lindex [fit::table tail_pin 3] 0] - real imag
set tail_total [expr {abs($imag / ($real * $real + $imag * $imag)) / $omega_high}]
dict set network c_tail [expr {max($tail_total - 2 * $c_fb, 0)}]

# Take the pass device's capacitances and fit its current
set omega_pass [expr {2 * acos(-1) * 1e5}]
set cgs 0.0
set cgd 0.0
foreach vsg {0.5 0.7 0.9} {
    lassign [lindex [fit::table pass_cap_$vsg 5] 0] - - gate_imag - out_imag
    set cgd [expr {$cgd + abs($out_imag) / $omega_pass / 3}]
    set cgs [expr {$cgs + (abs($gate_imag) - abs($out_imag)) / $omega_pass / 3}]
}
dict set network cgs $cgs
dict set network cgd $cgd
lassign [lindex [fit::table pass_drain 3] 0] - - imag
dict set network c_out [expr {max(abs($imag) / $omega_pass - $cgd, 0)}]
set rows {}
set index 0
foreach row [fit::table pass_iv 2] {
    set vsd [lindex {0.05 0.2 0.35 0.5 0.65} [expr {$index / 66}]]
    lappend rows [list [lindex $row 0] [expr {-[lindex $row 1]}] $vsd]
    incr index
}
if {$index != 330} {
    fail "pass device sweep has $index points, expected 330"
}
puts "fitting the pass device"
set pass [fit::pass $ut $rows]

# Take the divider
set divider [fit::values div_op.txt]
set ratio [fit::value $divider div_ratio]
set total [expr {1.2 / [fit::value $divider div_i]}]
lassign [lindex [fit::table div_ac 5] 0] - ac_ratio - - in_imag
set c_series [expr {abs($in_imag) / $omega_mid}]
set c_ff [expr {$c_series / (1 - $ac_ratio)}]
dict set network r_lower [expr {$ratio * $total}]
dict set network r_upper [expr {(1 - $ratio) * $total}]
dict set network c_ff $c_ff
dict set network c_shunt [expr {$c_ff * (1 - $ac_ratio) / $ac_ratio}]

# Fit each booster on its five steps, 20 ns edges every 10 us from 5 us
proc rest_level {rows} {
    set sum 0.0
    set count 0
    foreach row $rows {
        if {[lindex $row 0] >= 4e-6 && [lindex $row 0] < 5e-6} {
            set sum [expr {$sum + [lindex $row 1]}]
            incr count
        }
    }
    if {$count == 0} {
        fail "booster run holds no rest before its first step"
    }
    return [expr {$sum / $count}]
}
proc peak {rows start} {
    set peak -1.0
    foreach row $rows {
        if {[lindex $row 0] >= $start && [lindex $row 0] < $start + 2e-6} {
            set peak [expr {max($peak, [lindex $row 1])}]
        }
    }
    return $peak
}
set tail [fit::table boost_tail 2]
set tail_low [fit::table boost_tail_low 2]
set booster_rest [rest_level $tail]

# Scale the sinks to TAIL from the 250 mV steps and the rest, at two TAIL voltages
set rest_low [rest_level $tail_low]
set sinks [dict create sink_rest [fit::sink_scale $boost_low $boost_high [expr {$rest_low / $booster_rest}]]]
foreach side {rise dip} start {85e-6 95e-6} {
    set excess [expr {[peak $tail $start] - $booster_rest}]
    lassign [fit::booster_sink $boost_low $boost_high $excess [expr {[peak $tail_low $start] - $rest_low}] \
        [dict get $sinks sink_rest]] scale dead
    if {$dead} {
        puts "note: the $side booster adds [format %.3g [expr {1e6 * $excess}]] uA at 250 mV; its sink takes the resting scale"
    }
    dict set sinks sink_$side $scale
}
dict set sinks tail_held $boost_high
set times [fit::booster_times]
set deltas {0.03 0.1 0.15 0.2 0.25}
set waves [dict create rise {} dip {}]
foreach delta $deltas pair {0 1 2 3 4} {
    foreach side {rise dip} offset {0 1} {
        set start [expr {5e-6 + (2 * $pair + $offset) * 10e-6}]
        set absolute {}
        foreach t $times {
            lappend absolute [expr {$start + $t}]
        }
        set wave {}
        foreach value [fit::resample $tail $absolute] {
            lappend wave [expr {1e6 * ($value - $booster_rest)}]
        }
        dict lappend waves $side $wave
    }
}
set boosters [dict create]
foreach side {rise dip} {
    puts "fitting the $side booster"
    set result [fit::booster $deltas 20e-9 $times [dict get $waves $side]]
    foreach name {cap on slope tau charge} {
        dict set boosters ${side}_$name [dict get $result $name]
    }
    dict set boosters ${side}_rms_ua [dict get $result rms_ua]
}

# Write the model card
set card [dict create]
foreach source [list $amplifier $network $sinks] {
    set card [dict merge $card $source]
}
foreach name {is_pass vth_pass n_pass lambda_pass theta_pass sigma_pass} {
    dict set card $name [dict get $pass $name]
}
foreach side {rise dip} {
    dict set card ${side}_cap [dict get $boosters ${side}_cap]
    dict set card ${side}_on [dict get $boosters ${side}_on]
    dict set card ${side}_slope [dict get $boosters ${side}_slope]
    dict set card tau_$side [dict get $boosters ${side}_tau]
    dict set card charge_$side [dict get $boosters ${side}_charge]
}
set handle [open kildo_ldo_fitted.spice w]
puts $handle "* Kildo model card fitted at $env(SIGNOFF_CORNER)"
puts $handle ".model kildo_ldo_fitted kildo_ldo"
dict for {name value} $card {
    puts $handle "+ $name=[format %.6g $value]"
}
close $handle

# Compile the model and run its load step
puts "compiling the model"
if {[catch {exec openvaf [file join $root model kildo_ldo.va] -o kildo_ldo.osdi} message]} {
    if {![file exists kildo_ldo.osdi]} {
        fail "openvaf: $message"
    }
}
file rename -force step_vout step_vout_transistors
instantiate [file join $root model step_model.spice] step_model.sp [concat $substitutions \
    [list @CARD@ [file join $work kildo_ldo_fitted.spice] @OSDI@ [file join $work kildo_ldo.osdi] \
        @VDD@ $vdd @TEMP@ $temp]]
simulate {step_model}

# Compare the two load steps
set transistors [figures step]
set model [figures step_model]
set under_t [fit::value $transistors step_undershoot_mv]
set under_m [fit::value $model step_undershoot_mv]
set over_t [fit::value $transistors step_overshoot_mv]
set over_m [fit::value $model step_overshoot_mv]
if {$under_t <= 0 || $over_t <= 0} {
    fail "transistors' step has no undershoot or overshoot"
}
set handle [open model_step.dat w]
puts $handle "# time transistors model"
foreach row [fit::table step_vout_transistors 2] value [fit::resample [fit::table step_vout 2] \
        [lmap row [fit::table step_vout_transistors 2] {lindex $row 0}]] {
    puts $handle "[lindex $row 0] [lindex $row 1] $value"
}
close $handle

# Print the fitted parameters and the comparison
dict for {name value} $card {
    puts "param_$name = [format %.6g $value]"
}
puts "fit_pair_rms_log = [format %.4g [dict get $pair_fit rms_log]]"
puts "fit_lag_rms = [format %.4g [dict get $lags lag_rms]]"
puts "fit_pass_rms_log = [format %.4g [dict get $pass rms_log]]"
puts "fit_rise_rms_ua = [format %.4g [dict get $boosters rise_rms_ua]]"
puts "fit_dip_rms_ua = [format %.4g [dict get $boosters dip_rms_ua]]"
puts "transistor_undershoot_mv = [format %.2f $under_t]"
puts "transistor_overshoot_mv = [format %.2f $over_t]"
puts "model_undershoot_mv = [format %.2f $under_m]"
puts "model_overshoot_mv = [format %.2f $over_m]"
puts "undershoot_err_pct = [format %.2f [expr {100 * abs($under_m - $under_t) / $under_t}]]"
puts "overshoot_err_pct = [format %.2f [expr {100 * abs($over_m - $over_t) / $over_t}]]"
