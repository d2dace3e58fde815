#!/usr/bin/env tclsh
# Tests of the stress list writer

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches stress_devices.tcl]
set cases [file join $here cases stress_list]

set failures 0
proc check {name condition {detail ""}} {
    global failures
    if {$condition} {
        puts "pass $name"
    } else {
        incr failures
        puts "FAIL $name $detail"
    }
}

# read the quadruples of an include file
proc listed {text} {
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^set stress_devices = \( \$stress_devices (.*) \)$} $line -> words]} {
            lappend devices $words
        }
    }
    return $devices
}

# name what one list has and the other lacks
proc differences {expected committed} {
    set problems {}
    foreach device $expected {
        if {[lsearch -exact $committed $device] < 0} {
            lappend problems "missing [lindex $device 0]"
        }
    }
    foreach device $committed {
        if {[lsearch -exact $expected $device] < 0} {
            lappend problems "extra [lindex $device 0]"
        }
    }
    return $problems
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# check the committed list against a fresh one
puts "checking benches/stress_devices.meas against the block netlists"
set blocks [lsort [glob -directory [file join $root blocks] *.spice]]
set fresh [write_list [stress_list $blocks [file join $root signoff kildo.toml]]]
set committed [read_text [file join $root benches stress_devices.meas]]
set problems [differences [listed $fresh] [listed $committed]]
check committed_list_current [expr {$fresh eq $committed}] \
    "the committed list differs from a fresh one ([join $problems {, }]); run tclsh benches/stress_devices.tcl"

# check that every MOS device of the blocks is listed
set mos 0
foreach path $blocks {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^x\S*\s.*\ssky130_fd_pr__[np]fet_} $line]} {
            incr mos
        }
    }
}
check every_device_listed [expr {$mos == [llength [listed $fresh]]}] \
    "[llength [listed $fresh]] devices listed, $mos MOS lines in the blocks"

# drop one device and expect it named
set dropped [lindex [listed $fresh] 5]
set short_text [join [lsearch -all -inline -not -exact [split $fresh \n] \
    "set stress_devices = ( \$stress_devices $dropped )"] \n]
set problems [differences [listed $fresh] [listed $short_text]]
check dropped_device_named [expr {$problems eq [list "missing [lindex $dropped 0]"]}] "got: $problems"

# a known hierarchy with one drawn cell
puts "checking the known hierarchy in tests/cases/stress_list"
set devices [stress_list [list [file join $cases blocks.spice]] [file join $cases drawn.toml]]
set expected {
    {xdut.xcore.xamp.xload xdut.gate vin xdut.xcore.xamp_drain}
    {xdut.xcore.xamp.xstage.xin xdut.fb xdut.xcore.xamp_xstage_mid xdut.xcore.xamp_drain}
    {xdut.xcore.xbias xdut.xcore.nb 0 xdut.xcore.nb}
    {xdut.xpass.xp xdut.gate xdut.xpass.source vout}
}
check known_hierarchy [expr {$devices eq [list {*}$expected]}] "got: $devices"

# the same hierarchy with nothing drawn keeps the dotted names
set devices [stress_list [list [file join $cases blocks.spice]] [file join $cases no_top.spice]]
check known_schematic [expr {[lindex $devices 1] eq
    {xdut.xcore.xamp.xstage.xin xdut.fb xdut.xcore.xamp.xstage.mid xdut.xcore.xamp.drain}}] "got: [lindex $devices 1]"

# refuse broken netlists
foreach {name file} {three_terminals three_terminals.spice unknown_cell unknown_cell.spice no_top no_top.spice} {
    set refused [catch {stress_list [list [file join $cases $file]] [file join $cases drawn.toml]} message]
    check refuses_$name $refused "listed [llength $message] devices"
}
set refused [catch {stress_list [list [file join $cases missing.spice]] [file join $cases drawn.toml]}]
check refuses_missing_file $refused

puts "stress list tests, $failures failing"
exit [expr {$failures > 0}]
