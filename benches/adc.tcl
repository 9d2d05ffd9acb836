# ============================================================================
# adc.tcl  16 held inputs converted in parallel runs
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_measure.tcl]
source [file join $root scripts kit_cells.tcl]
source [file join $root scripts adc_runs.tcl]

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
# Runs
# ----------------------------------------------------------------------------

if {[catch {
    set cells [kit::cells $library {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}]
    set folders [adc_runs::prepare $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $adc_runs::held_codes $clock_hz $cells $adc_runs::zero_code]
    set pipes {}
    foreach folder $folders {
        lappend pipes [open |[adc_runs::command $folder] r]
    }

    set failures {}
    foreach folder $folders pipe $pipes {
        read $pipe
        if {[catch {close $pipe} message]} {
            lappend failures "$folder: ngspice exited with an error"
        }
        foreach fault [adc_runs::log_faults [file join $folder adc.log]] {
            lappend failures "$folder: $fault"
        }
    }
    if {[llength $failures] > 0} {
        error [join [lrange $failures 0 4] \n]
    }

    set runs {}
    foreach folder $folders {
        lappend runs [adc_measure::run_figures $folder $adc_runs::per_run]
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
