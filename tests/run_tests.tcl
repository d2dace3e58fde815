#!/usr/bin/env tclsh
# Known-answer tests of the bench measurements

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -nocomplain -directory [file join $here cases] *.spice]]
if {[llength $cases] == 0} {
    puts "FAIL no test cases in [file join $here cases]"
    exit 1
}
if {[auto_execok ngspice] eq ""} {
    puts "FAIL ngspice is not on PATH"
    exit 1
}

# read the listed misses: one case name a line, then its reason
set misses [dict create]
set miss_file [file join $here known_misses]
if {[file exists $miss_file]} {
    set handle [open $miss_file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

proc expectations {path} {
    set expects {}
    set missing {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\s+expect\s+(\w+)\s+(\S+)(?:\s+(\S+))?\s*$} $line -> name value tolerance]} {
            if {$tolerance eq ""} {
                set tolerance [expr {max(0.002 * abs($value), 1e-3)}]
            }
            lappend expects $name $value $tolerance
        } elseif {[regexp {^\*\s+expect-missing\s+(\w+)\s*$} $line -> name]} {
            lappend missing $name
        }
    }
    close $handle
    return [list $expects $missing]
}

proc run_case {path} {
    lassign [expectations $path] expects missing
    if {[llength $expects] == 0 && [llength $missing] == 0} {
        return [list 0 "no expectation in the case"]
    }
    set directory [file dirname $path]
    set output ""
    set failed [catch {exec sh -c "cd '$directory' && ngspice -b '[file tail $path]' 2>&1"} output]
    set figures [dict create]
    set errors 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
        if {[regexp {^Error} $line]} {
            incr errors
        }
    }
    set problems {}
    if {[llength $expects] > 0 && $errors > 0} {
        lappend problems "ngspice reported $errors errors"
    }
    foreach {name value tolerance} $expects {
        if {![dict exists $figures $name]} {
            lappend problems "$name not printed"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $figures $name], expected $value +/- $tolerance"
        }
    }
    foreach name $missing {
        if {[dict exists $figures $name]} {
            lappend problems "$name = [dict get $figures $name] printed from a broken input"
        }
    }
    if {[llength $problems] > 0} {
        return [list 0 [join $problems "; "]]
    }
    return [list 1 "[expr {[llength $expects] / 3}] figures, [llength $missing] refused"]
}

set failures 0
foreach path $cases {
    set name [file rootname [file tail $path]]
    lassign [run_case $path] passed message
    if {$passed} {
        if {[dict exists $misses $name]} {
            puts "PASS $name: $message (listed as a miss: take it off the list)"
            incr failures
        } else {
            puts "PASS $name: $message"
        }
    } elseif {[dict exists $misses $name]} {
        puts "MISS $name: $message (listed: [dict get $misses $name])"
    } else {
        puts "FAIL $name: $message"
        incr failures
    }
}
puts "[llength $cases] cases, $failures failing"
exit [expr {$failures > 0}]
