# ============================================================================
# staircase.tcl  code widths of the converter on transistors
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_measure.tcl]
source [file join $root scripts kit_cells.tcl]
source [file join $root scripts adc_runs.tcl]
source [file join $root scripts staircase.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "staircase: $name is not set"
        exit 1
    }
}
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# ----------------------------------------------------------------------------
# Runs, one ngspice a run, all side by side
# ----------------------------------------------------------------------------

if {[catch {
    set cells [kit::cells $library {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}]
    set inputs [staircase::inputs]
    set folders {}
    set index 0
    foreach run [staircase::runs $inputs] {
        set codes [lmap x $run {staircase::deck_code $x}]
        set folder [file join $env(SIGNOFF_DIR) stair$index]
        lassign [adc_runs::prepare $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $codes 96e6 $cells $adc_runs::zero_code] run_folder
        lappend folders [list $run_folder [llength $run]]
        incr index
    }
    adc_runs::run_all [lmap entry $folders {lindex $entry 0}]

    set records {}
    foreach entry $folders {
        lassign $entry folder kept
        lappend records {*}[dict get [adc_measure::run_figures $folder $kept] records]
    }
    set figures [staircase::linearity $records $staircase::codes]
    adc_measure::write_table $records [file join $env(SIGNOFF_DIR) staircase.txt]
} message]} {
    puts stderr "staircase: $message"
    exit 1
}

puts "dnl_lsb = [format %.3f [dict get $figures dnl_lsb]]"
puts "missing_codes = [dict get $figures missing_codes]"
puts "worst code: [dict get $figures worst_code]"
dict for {code width} [dict get $figures widths] {
    puts "width of code $code: [format %.2f $width] LSB"
}
dict for {code level} [dict get $figures transitions] {
    puts "transition into $code: [format %.2f $level] LSB"
}
foreach record $records {
    lassign $record instant differential vref ideal code
    puts "input [format %.3f [staircase::position $differential $vref]] LSB: code $code"
}
