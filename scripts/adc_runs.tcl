# ============================================================================
# adc_runs.tcl  decks and logs of the held-input conversion runs
# ============================================================================

namespace eval adc_runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Codes on both sides of coarse boundaries and full scale of both signs.
    # Each run converts eight of them after a discarded first conversion at
    # code 100, so that the discarded conversion and the run's tail are paid
    # twice a corner rather than four times.
    variable held_codes  {0 15 16 63 64 87 88 127 128 135 136 191 192 239 240 255}
    variable per_run     8
    variable slots       9
    variable first_code  100
    variable zero_code   16
}

proc adc_runs::deck {header netlist codes clock_hz cells trim_code} {
    variable root
    variable slots
    if {[llength $codes] > $slots} {
        error "a run holds at most $slots codes, not [llength $codes]"
    }
    set lines [list "* adc run, codes $codes at $clock_hz Hz" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        $cells \
        ".param tclk = {1/$clock_hz}" \
        ".param conversions = [llength $codes]" \
        ".param trim_code = $trim_code"]
    # adc_core.inc holds nine codes, so a shorter run repeats its last one
    # in conversions that are not simulated
    set padded $codes
    while {[llength $padded] < $slots} {
        lappend padded [lindex $codes end]
    }
    set index 0
    foreach code $padded {
        lappend lines ".param code$index = $code"
        incr index
    }

    global env
    lappend lines {*}[logic_model $env(SIGNOFF_PROCESS)] \
        ".include \"[file join $root benches adc_core.inc]\"" \
        ".end"
    return [join $lines \n]
}

# The logic's d_cosim model. Its register delay is the control window's
# maximum at the slow process, its minimum at the fast one and their mean at
# typical. ngspice lowers the case of a sim_args path, so the logic is linked
# into each run folder.
proc adc_runs::logic_model {process} {
    variable root
    switch -- $process {
        ss      {set delay control_delay_max_ns}
        ff      {set delay control_delay_min_ns}
        tt      {set delay {(control_delay_min_ns+control_delay_max_ns)/2}}
        default {error "no control delay for process '$process'"}
    }
    return [list ".include \"[file join $root benches control_window.inc]\"" \
        ".model control d_cosim simulation=\"ivlng\" sim_args=\[\"./cosim.vvp\"\] delay={$delay*1e-9}"]
}

# Folders and decks of the runs that convert the given inputs, each run
# led by the discarded first conversion.
proc adc_runs::prepare {folder header netlist inputs clock_hz cells trim_code} {
    variable root
    variable per_run
    variable first_code
    set folders {}
    for {set start 0} {$start < [llength $inputs]} {incr start $per_run} {
        set run [file join $folder run[expr {$start / $per_run}]]
        file mkdir $run
        file delete [file join $run cosim.vvp]
        file link -symbolic [file join $run cosim.vvp] [file join $root build sar8_cosim.vvp]
        set codes [list $first_code {*}[lrange $inputs $start [expr {$start + $per_run - 1}]]]
        set handle [open [file join $run adc.sp] w]
        puts $handle [deck $header $netlist $codes $clock_hz $cells $trim_code]
        close $handle
        lappend folders $run
    }
    return $folders
}

proc adc_runs::command {run} {
    return [list sh -c "cd '$run' && exec ngspice -b adc.sp > adc.log 2>&1"]
}

# Runs ngspice in every folder side by side and waits for all of them. A
# run that exits with an error or logs a fault fails the whole set, with
# the first five complaints.
proc adc_runs::run_all {folders} {
    set pipes {}
    foreach folder $folders {
        lappend pipes [open |[command $folder] r]
    }
    set failures {}
    foreach folder $folders pipe $pipes {
        read $pipe
        if {[catch {close $pipe} message]} {
            lappend failures "$folder: ngspice exited with an error"
        }
        foreach fault [log_faults [file join $folder adc.log]] {
            lappend failures "$folder: $fault"
        }
    }
    if {[llength $failures] > 0} {
        error [join [lrange $failures 0 4] \n]
    }
}

# The same with its CPU time written to cpu.txt, for runs outside CI.
proc adc_runs::timed_command {run} {
    return [list sh -c "cd '$run' && exec /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b adc.sp > adc.log 2>&1"]
}

# Lines of a log that void its run, as ngspice prints them.
proc adc_runs::log_faults {path} {
    if {![file readable $path]} {
        return [list "no log $path"]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set faults {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|error:|Fatal)|Timestep too small|simulation\(s\) aborted|no such vector|failed!} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# User and system seconds that /usr/bin/time wrote for one run.
proc adc_runs::cpu_seconds {run} {
    set path [file join $run cpu.txt]
    if {![file readable $path]} {
        error "no CPU time in $run"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    set last [lindex [split $text \n] end]
    if {[llength $last] != 2 || ![string is double -strict [lindex $last 0]] || ![string is double -strict [lindex $last 1]]} {
        error "unreadable CPU time in $path: '$last'"
    }
    return [expr {[lindex $last 0] + [lindex $last 1]}]
}
