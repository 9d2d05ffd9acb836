# ============================================================================
# logic_measure.tcl  figures of the logic testbenches
# ============================================================================

namespace eval logic_measure {}

# Failed checks of tb_control, from its summary line. A run that stops
# before the summary, or that checked nothing, is an error.
proc logic_measure::failures {output} {
    if {[regexp -line {^ERROR: (.*)$} $output -> message]} {
        error "testbench stopped: $message"
    }
    set lines [regexp -all -line -inline {^(\d+) passed, (\d+) failed$} $output]
    if {[llength $lines] != 3} {
        error "no single summary line in the testbench output"
    }
    lassign $lines -> passed failed
    if {$passed == 0} {
        error "the testbench passed no check"
    }
    if {![regexp -line {^(\d+) conversions, (\d+) valid codes$} $output -> conversions codes]
        || $codes < 256} {
        error "the testbench read fewer codes than one for each code"
    }
    return $failed
}

# Unknown output bits counted by tb_reset
proc logic_measure::reset_unknowns {output} {
    if {![regexp -line {^reset samples = (\d+)$} $output -> samples] || $samples == 0} {
        error "the reset testbench took no samples"
    }
    set lines [regexp -all -line -inline {^reset_unknowns = (\d+)$} $output]
    if {[llength $lines] != 2} {
        error "no single count of unknown outputs in the reset testbench output"
    }
    return [lindex $lines 1]
}
