#!/usr/bin/env tclsh
# Kildo datasheet plots

set config signoff/plots/kildo_plots.toml
set limits signoff/kildo.limits.toml
set work build/plots
set datadir $work/data
set pngdir doc/plots
set png_budget 61440

# the plot benches: group name, benches, corners, and the files that each
# bench leaves in its run folder
set loadstep_corners {tt ss_hot}
set dropout_corners {tt ss_cold ss_hot ff_cold ff_hot}
set groups [list \
    loadstep {plot_loadstep} $loadstep_corners \
    tt {plot_stability plot_dc plot_psrr plot_startup plot_enable} {tt} \
    dropout {plot_dropout} $dropout_corners]
set outputs {
    plot_loadstep {loadstep.dat}
    plot_stability {loop_100u_0p.dat loop_100u_100p.dat loop_10m_0p.dat loop_10m_100p.dat}
    plot_dc {dc_100u.dat dc_1m.dat dc_10m.dat}
    plot_psrr {psrr_100u.dat psrr_10m.dat}
    plot_startup {startup_100u.dat startup_10m.dat}
    plot_enable {enable_100u.dat enable_10m.dat}
    plot_dropout {dropout.dat}
}

# the model bench of signoff/kildo.toml and the corners drawn from it
set model_config signoff/kildo.toml
set model_out build/signoff/kildo.sim.model
set model_corners {tt ss_hot}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# corners of the locked limits: name -> {process vdd temp res}
proc read_corners {path} {
    set corners [dict create]
    set name ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*\[\[corner\]\]} $line]} {
            set name ""
        } elseif {[regexp {^\s*\[} $line]} {
            set name ""
        } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
            dict set corners $name [dict create process "" vdd "" temp "" res ""]
        } elseif {$name ne "" && [regexp {^\s*(process|vdd|temp|res)\s*=\s*"?([^"\s]+)"?} $line -> key value]} {
            dict set corners $name $key $value
        }
    }
    close $handle
    return $corners
}

# words for a title or a key: "tt, VIN 1.8 V, 27 C" (with_vin) or "tt, 27 C";
# a corner with res and cap (set together in sky130) adds "high RC"
proc corner_words {corners name with_vin} {
    if {![dict exists $corners $name]} {
        fail "corner $name is not in the limits"
    }
    set corner [dict get $corners $name]
    set words [list $name]
    if {$with_vin} {
        lappend words "VIN [dict get $corner vdd] V"
    }
    lappend words "[dict get $corner temp] C"
    if {[dict get $corner res] ne ""} {
        lappend words "[dict get $corner res] RC"
    }
    return [join $words ", "]
}

# one signoff sim; returns its --out folder
proc simulate {config benches corners out log} {
    puts "== signoff sim $config $benches --corner [join $corners ,]"
    set started [clock seconds]
    set status [catch {
        exec signoff sim $config {*}$benches --corner [join $corners ,] --samples 0 -j 2 --out $out >& $log
    }]
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^(plot_\w+|model) \S+:} $line]} {
            puts "   $line"
        }
    }
    puts "   [expr {[clock seconds] - $started}] s"
    if {$status} {
        puts stderr $text
        fail "signoff sim failed; see $log"
    }
    return $out
}

# figures printed as "name = number" in a run's log
proc run_figures {run} {
    set figures {}
    set handle [open [file join $run run.log]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^([A-Za-z][\w.]*) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    close $handle
    return $figures
}

# copy one run's data files to the data folder under the group's names
proc collect {run files suffix} {
    global datadir
    foreach name $files {
        set from [file join $run $name]
        if {![file exists $from] || [file size $from] == 0} {
            fail "$from is missing: the deck did not write it"
        }
        set to [file join $datadir "[file rootname $name]$suffix.dat"]
        file copy -force $from $to
    }
}

proc draw {script settings png} {
    global pngdir png_budget
    set assignments {}
    dict for {name value} $settings {
        if {[string is double -strict $value]} {
            lappend assignments "$name=$value"
        } else {
            lappend assignments "$name='$value'"
        }
    }
    lappend assignments "outfile='[file join $pngdir $png]'"
    exec gnuplot -e [join $assignments "; "] $script
    set size [file size [file join $pngdir $png]]
    puts "   $pngdir/$png [expr {($size + 512) / 1024}] kB"
    if {$size > $png_budget} {
        puts "   warning: $png is over [expr {$png_budget / 1024}] kB"
    }
}

proc simulate_curves {} {
    global config work datadir groups outputs
    file mkdir $datadir
    set figures_file [open [file join $work figures.txt] w]
    puts $figures_file "# bench corner figure value, as the plot decks print them"

    # simulate each group, take its data
    set started [clock seconds]
    foreach {group benches names} $groups {
        set out [file join $work sim $group]
        simulate $config $benches $names $out [file join $work sim-$group.log]
        foreach bench $benches {
            foreach corner $names {
                set run [file join $out spec $bench $corner]
                if {![file isdirectory $run]} {
                    fail "$run is missing"
                }
                set suffix [expr {[llength $names] > 1 ? "_$corner" : ""}]
                collect $run [dict get $outputs $bench] $suffix
                foreach {name value} [run_figures $run] {
                    puts $figures_file "$bench $corner $name $value"
                }
            }
        }
    }
    close $figures_file
    puts "== simulations [expr {[clock seconds] - $started}] s"
}

proc draw_curves {} {
    global limits work datadir loadstep_corners dropout_corners
    set corners [read_corners $limits]
    puts "== gnuplot"
    foreach corner $loadstep_corners {
        draw plots/loadstep.gp [dict create \
            datafile [file join $datadir loadstep_$corner.dat] \
            corner [corner_words $corners $corner 1]] loadstep_$corner.png
    }
    set stability [dict create datadir $datadir corner [corner_words $corners tt 1]]
    foreach {name value} [run_figures [file join $work sim tt spec plot_stability tt]] {
        if {[regexp {^pm_deg_(\w+)$} $name -> case]} {
            dict set stability pm_$case $value
        }
    }
    draw plots/loop_gain.gp $stability loop_gain_tt.png
    draw plots/vout_vin.gp [dict create datadir $datadir corner [corner_words $corners tt 0]] vout_vin_tt.png
    set dropout [dict create datadir $datadir corners $dropout_corners]
    foreach corner $dropout_corners {
        dict set dropout words_$corner [corner_words $corners $corner 0]
    }
    draw plots/dropout.gp $dropout dropout_corners.png
    foreach name {psrr startup enable} {
        draw plots/$name.gp [dict create datadir $datadir corner [corner_words $corners tt 1]] ${name}_tt.png
    }
    puts "== figures of the plot decks in $work/figures.txt"
}

# Draw the model against the transistors from the model bench's model_step.dat
proc model {} {
    global model_config model_out model_corners limits work
    set corners [read_corners $limits]
    file mkdir $work
    simulate $model_config model $model_corners $model_out [file join $work sim-model.log]
    puts "== gnuplot"
    foreach corner $model_corners {
        set data [file join $model_out spec model $corner model_step.dat]
        if {![file exists $data] || [file size $data] == 0} {
            fail "$data is missing: the model bench did not write it"
        }
        draw plots/model_step.gp [dict create \
            datafile $data corner [corner_words $corners $corner 1]] model_step_$corner.png
    }
}

set what [expr {$argc > 0 ? [lindex $argv 0] : "curves"}]
if {![file exists build/gds/kildo_core.gds]} {
    fail "build/gds/kildo_core.gds is missing: run make layout first"
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not on PATH"
}
file mkdir $pngdir
switch -- $what {
    curves { simulate_curves; draw_curves; model }
    draw { draw_curves }
    model { model }
    default { fail "unknown plot group $what: curves, draw or model" }
}
