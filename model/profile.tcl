#!/usr/bin/env tclsh
# Kildo load profiles on the model

set root [pwd]
source [file join $root model fit.tcl]

proc fail {message} {
    puts "profile: $message"
    exit 1
}

# Draw uniform numbers from a fixed-seed linear congruential generator, so
# that the profile is the same on every Tcl
set state 20261224
proc uniform {low high} {
    global state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {$low + ($high - $low) * $state / 2147483648.0}]
}

# Build the load: 100 uA sleep with wake-ups to 10 mA of 5 to 50 us, 100 ns edges
proc load_profile {stop settle} {
    set points [list 0 100u]
    set t $settle
    set wakes 0
    while {1} {
        set t [expr {$t + [uniform 20e-6 200e-6]}]
        set length [uniform 5e-6 50e-6]
        if {$t + $length + 1e-6 > $stop} {
            break
        }
        lappend points [format %.9g $t] 100u [format %.9g [expr {$t + 100e-9}]] 10m \
            [format %.9g [expr {$t + $length}]] 10m [format %.9g [expr {$t + $length + 100e-9}]] 100u
        set t [expr {$t + $length}]
        incr wakes
    }
    return [list $points $wakes]
}

# Time a deck in its own folder, one ngspice thread
proc timed_run {folder deck} {
    set start [clock milliseconds]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $deck > [file rootname $deck].log 2>&1"} message]} {
        fail "$folder/$deck: $message"
    }
    set handle [open [file join $folder [file rootname $deck].log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $log line] || ![string match "*Simulation executed*" $log]} {
        fail "$folder/$deck did not finish"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

set stop 2e-3
set settle 20e-6
lassign [load_profile $stop $settle] points wakes
puts "load profile: $wakes wake-ups to 10 mA in [expr {$stop * 1e3}] ms, seed 20261224"

foreach corner $argv {
    set folder [file join $root build signoff kildo.sim.model spec model $corner]
    set card [file join $folder kildo_ldo_fitted.spice]
    if {![file exists $card] || ![file exists [file join $folder kildo_ldo.osdi]]} {
        fail "no fitted model at $corner: run signoff sim signoff/kildo.toml model --corner $corner first"
    }
    set header [open [file join $folder header.spice]]
    set text [read $header]
    close $header
    if {![regexp -line {^\.param vdd=(\S+)} $text -> vdd] || ![regexp -line {^\.temp (\S+)} $text -> temp]} {
        fail "no supply or temperature in $folder/header.spice"
    }

    # run the profile on the model
    puts "== $corner, VIN $vdd V, $temp C"
    set handle [open [file join $root model profile.spice]]
    set deck [string map [list @ROOT@ $root @CARD@ $card @OSDI@ [file join $folder kildo_ldo.osdi] \
        @VDD@ $vdd @TEMP@ $temp @LOAD@ [join $points " "] @STOP@ $stop @SETTLE@ $settle] [read $handle]]
    close $handle
    set handle [open [file join $folder profile.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set profile_time [timed_run $folder profile.sp]
    set figures [fit::values [file join $folder profile.log]]
    puts [format "VOUT least %.4f V, greatest %.4f V, outside 1.2 V +/- 3%% for %.2f us (model run %.1f s)" \
        [fit::value $figures profile_vout_least] [fit::value $figures profile_vout_greatest] \
        [fit::value $figures profile_outside_us] $profile_time]

    # time the same 50 us load step on the transistors and on the model
    set transistors [timed_run $folder step.sp]
    set model [timed_run $folder step_model.sp]
    puts [format "50 us load step: transistors %.1f s, model %.2f s, ratio %.0f" $transistors $model \
        [expr {$transistors / max($model, 1e-3)}]]
}
