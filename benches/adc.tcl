# ============================================================================
# adc.tcl  16 held inputs converted in parallel runs
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_measure.tcl]
source [file join $root scripts kit_cells.tcl]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Codes on both sides of coarse boundaries and full scale of both signs. Each
# run converts four of them after a discarded first conversion at code 100,
# so the four runs share the machine and no corner holds one core for the
# whole record.
set held_codes  {0 15 16 63 64 87 88 127 128 135 136 191 192 239 240 255}
set per_run     4
set first_code  100

if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "usage: adc.tcl CLOCK_HZ"
    exit 1
}
set clock_hz [lindex $argv 0]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "adc: $name is not set"
        exit 1
    }
}
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc run_deck {codes clock_hz cells} {
    global env root
    set lines [list "* adc run, codes $codes at $clock_hz Hz" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        $cells \
        ".param tclk = {1/$clock_hz}" \
        ".param conversions = [llength $codes]"]
    set index 0
    foreach code $codes {
        lappend lines ".param code$index = $code"
        incr index
    }

    # The register delay is the control window's maximum at the slow process,
    # its minimum at the fast one and their mean at typical.
    switch -- $env(SIGNOFF_PROCESS) {
        ss      {set delay control_delay_max_ns}
        ff      {set delay control_delay_min_ns}
        tt      {set delay {(control_delay_min_ns+control_delay_max_ns)/2}}
        default {error "no control delay for process $env(SIGNOFF_PROCESS)"}
    }

    # ngspice lowers the case of a sim_args path, so the logic is linked here
    lappend lines \
        ".include \"[file join $root benches control_window.inc]\"" \
        ".model control d_cosim simulation=\"ivlng\" sim_args=\[\"./cosim.vvp\"\] delay={$delay*1e-9}" \
        ".include \"[file join $root benches adc_core.inc]\"" \
        ".end"
    return [join $lines \n]
}

# Lines of a log that void its run, as ngspice prints them.
proc log_faults {path} {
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

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {[catch {
    set cells [kit::cells $library {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}]
    set folders {}
    set pipes {}
    for {set start 0} {$start < [llength $held_codes]} {incr start $per_run} {
        set folder [file join $env(SIGNOFF_DIR) run[expr {$start / $per_run}]]
        file mkdir $folder
        file delete [file join $folder cosim.vvp]
        file link -symbolic [file join $folder cosim.vvp] [file join $root build sar8_cosim.vvp]
        set codes [list $first_code {*}[lrange $held_codes $start [expr {$start + $per_run - 1}]]]
        set handle [open [file join $folder adc.sp] w]
        puts $handle [run_deck $codes $clock_hz $cells]
        close $handle
        lappend folders $folder
        lappend pipes [open "|sh -c {cd '$folder' && exec ngspice -b adc.sp > adc.log 2>&1}" r]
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

    set runs {}
    foreach folder $folders {
        lappend runs [adc_measure::run_figures $folder $per_run]
    }
    set figures [adc_measure::summary $runs]
    adc_measure::write_table [dict get $figures records] [file join $env(SIGNOFF_DIR) codes.txt]
} message]} {
    puts stderr "adc: $message"
    exit 1
}

puts "code_error_lsb = [dict get $figures code_error_lsb]"
puts "codes_off = [dict get $figures codes_off]"
puts "power_uw = [format %.2f [dict get $figures power_uw]]"
puts "top_low_v = [format %.4f [dict get $figures top_low_v]]"
puts "lowest top plate: [dict get $figures top_low_node]"
