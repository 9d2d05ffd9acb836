# ============================================================================
# adc.tcl  16 held inputs converted in parallel runs
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_measure.tcl]
source [file join $root scripts kit_cells.tcl]
source [file join $root scripts adc_runs.tcl]
source [file join $root scripts block_runs.tcl]
source [file join $root scripts model_measure.tcl]

if {[llength $argv] ni {1 2} || ![string is double -strict [lindex $argv 0]]
        || ([llength $argv] == 2 && [lindex $argv 1] ne "model")} {
    puts stderr "usage: adc.tcl CLOCK_HZ ?model?"
    exit 1
}
set clock_hz [lindex $argv 0]
set with_model [expr {[llength $argv] == 2}]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF PDK_ROOT} {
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
    adc_runs::run_all $folders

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

# ----------------------------------------------------------------------------
# Model on the same inputs
# ----------------------------------------------------------------------------

# Block runs at this corner with the deck's trim code, after the converter
# runs so that they do not share the machine with them. The transient has
# no noise, so the model converts without it.
if {$with_model} {
    if {[catch {
        lassign [blocks::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $library \
            [file join $env(SIGNOFF_DIR) blocks] $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) \
            $env(SIGNOFF_VREF) $adc_runs::zero_code] parameters
        set params [model::write_params [file join $env(SIGNOFF_DIR) sar8_model.params] $parameters \
            "block runs at this corner, trim code $adc_runs::zero_code"]
        set vref $env(SIGNOFF_VREF)
        set inputs [lmap code $adc_runs::held_codes {expr {($code + 0.5) * 2.0 * $vref / 256 - $vref}}]
        set model_codes [model::convert $params $inputs -noise 0]
        set records [dict get $figures records]
        set agreement [adc_measure::model_agreement [lmap record $records {lindex $record 4}] $model_codes]
        adc_measure::write_table $records [file join $env(SIGNOFF_DIR) codes.txt] $model_codes
    } message]} {
        puts stderr "adc: model: $message"
        exit 1
    }
}

puts "code_error_lsb = [dict get $figures code_error_lsb]"
puts "codes_off = [dict get $figures codes_off]"
puts "power_uw = [format %.2f [dict get $figures power_uw]]"
puts "top_low_v = [format %.4f [dict get $figures top_low_v]]"
puts "lowest top plate: [dict get $figures top_low_node]"
if {$with_model} {
    puts "model_agree_lsb = $agreement"
    puts "model_offset_mv = [dict get $parameters offset_mv]"
    puts "model codes: [join $model_codes]"
}
