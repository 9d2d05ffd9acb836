# ============================================================================
# calibrate_lanes.tcl  trim table of the split array from extraction
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ratio_measure.tcl]

namespace eval calibrate {
    variable layout    layout/split_array.tcl
    variable config    signoff/split_array.toml
    variable run_dir   build/signoff/split_array.sim.ratio/spec/ratio/tt
    variable slope     0.25
    variable slope_min 0.05
    variable slope_max 0.6
    variable tolerance 0.02
    variable rounds    10
}

# ----------------------------------------------------------------------------
# Table text
# ----------------------------------------------------------------------------

# Trim of every section from the layout script, as a dict keyed side,k
proc calibrate::read_table {text} {
    if {![regexp {\narray set trim \{([^\}]*)\}} $text -> body]} {
        error "no trim table in the layout script"
    }
    set table [dict create]
    foreach {key value} $body {
        if {![regexp {^[pn],([0-9]|1[0-5])$} $key] || ![string is double -strict $value]} {
            error "garbled trim entry: $key $value"
        }
        if {[dict exists $table $key]} {
            error "trim of $key given twice"
        }
        dict set table $key $value
    }
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            if {![dict exists $table $side,$k]} {
                error "no trim of $side,$k"
            }
        }
    }
    return $table
}

proc calibrate::format_table {table} {
    set lines {}
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k 4} {
            set row {}
            for {set i $k} {$i < $k + 4} {incr i} {
                lappend row [format "%-5s %6.2f" $side,$i [dict get $table $side,$i]]
            }
            lappend lines "    [join $row {  }]"
        }
    }
    return "array set trim \{\n[join $lines \n]\n\}"
}

proc calibrate::write_table {text table} {
    set count [regsub {\narray set trim \{[^\}]*\}} $text "\n[format_table $table]" text]
    if {$count != 1} {
        error "no trim table in the layout script"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

# Fine weights in fF keyed side,k, from the two logs of a ratio run
proc calibrate::weights {log} {
    set results [ratio::parse $log]
    set weights [dict create]
    dict for {key value} $results {
        lassign $key kind net
        if {$kind eq "fine"} {
            set side [expr {[string index $net 1] eq "p" ? "p" : "n"}]
            dict set weights $side,[string range $net 2 end] $value
        }
    }
    return $weights
}

# Worst fine error in percent against the mean unit of 64 units, and its
# section as side,k
proc calibrate::worst {weights} {
    set keyed [dict create]
    dict for {key value} $weights {
        lassign [split $key ,] side k
        dict set keyed [list $side $k] $value
    }
    lassign [ratio::errors $keyed] mean errors
    lassign [ratio::worst $errors] key error
    return [list [expr {abs($error)}] [join $key ,]]
}

# New trims that bring every section to the per-unit weight that the section
# with the least trim would have without it, since its weight depends least
# on the slope taken.
proc calibrate::step {table weights slopes} {
    set least [tcl::mathfunc::min {*}[dict values $table]]
    set target 0.0
    dict for {key trim} $table {
        if {$trim < $least + 1.0} {
            set units [lindex $ratio::units [lindex [split $key ,] 1]]
            set bare [expr {[dict get $weights $key] - [dict get $slopes $key] * $trim}]
            set target [expr {max($target, $bare / $units)}]
        }
    }
    set result [dict create]
    dict for {key trim} $table {
        set units [lindex $ratio::units [lindex [split $key ,] 1]]
        set missing [expr {$units * $target - [dict get $weights $key]}]
        dict set result $key [expr {max(0.0, $trim + $missing / [dict get $slopes $key])}]
    }
    return $result
}

# Slope of each section from two rounds, kept where its trim barely moved
proc calibrate::slopes {slopes before after} {
    variable slope_min
    variable slope_max
    lassign $before table_before weights_before
    lassign $after table_after weights_after
    set result [dict create]
    dict for {key slope} $slopes {
        set moved [expr {[dict get $table_after $key] - [dict get $table_before $key]}]
        if {abs($moved) > 0.2} {
            set measured [expr {([dict get $weights_after $key] - [dict get $weights_before $key]) / $moved}]
            set measured [expr {min($slope_max, max($slope_min, $measured))}]
            set slope [expr {0.5 * ($slope + $measured)}]
        }
        dict set result $key $slope
    }
    return $result
}

# ----------------------------------------------------------------------------
# Rounds
# ----------------------------------------------------------------------------

proc calibrate::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc calibrate::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Layout, extraction and the ratio bench at tt. signoff exits non-zero while
# the row is missed, so the logs decide whether the bench ran.
proc calibrate::measure {} {
    variable config
    variable run_dir
    file delete -force $run_dir
    if {[catch {exec make layout >@ stdout 2>@ stderr} message]} {
        error "make layout failed: $message"
    }
    catch {exec signoff sim $config ratio --corner tt 2>@ stderr}
    set log {}
    foreach phase {fine coarse} {
        set path [file join $run_dir ratio_$phase.log]
        if {![file exists $path]} {
            error "the ratio bench wrote no $path"
        }
        append log [read_file $path] \n
    }
    return [weights $log]
}

proc calibrate::run {} {
    variable layout
    variable slope
    variable tolerance
    variable rounds
    set text [read_file $layout]
    set table [read_table $text]
    set slopes [dict create]
    dict for {key value} $table {
        dict set slopes $key $slope
    }
    set previous {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set weights [measure]
        lassign [worst $weights] error key
        puts [format "round %d: worst fine error %.4f %% on %s, trim %.2f um, slope %.3f fF/um" \
            $round $error $key [dict get $table $key] [dict get $slopes $key]]
        if {$error < $tolerance && [tcl::mathfunc::min {*}[dict values $table]] < 1.0} {
            return $error
        }
        if {$previous ne {}} {
            set slopes [slopes $slopes $previous [list $table $weights]]
        }
        set previous [list $table $weights]
        set table [step $table $weights $slopes]
        set text [write_table $text $table]
        write_file $layout $text
    }
    error "no table within $tolerance % after $rounds rounds"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {calibrate::run} message]} {
        puts stderr "calibrate_lanes: $message"
        exit 1
    }
    exit 0
}
