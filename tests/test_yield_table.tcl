# ============================================================================
# test_yield_table.tcl  records and table of the trimmed yield run
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts yield_table.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_record {folder name lines} {
    file mkdir [file join $folder $name]
    set path [file join $folder $name yield.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# A finished sample whose inputs 0 and 255 leave the given errors
proc finished {seed first last} {
    return [list "corner = ss_cold" "seed = $seed" "inputs = 0,255" \
        "trim_trim_code = 17" "trim_pretrim_offset_signed_mv = -2.5" "trim_offset_signed_mv = 0.4" \
        "trim_strength_mv = 1.5" "trim_cpu_s = 600" \
        "input = 0 [expr {0 + $first}] $first" "cpu_so_far_s = 800" \
        "input = 255 [expr {255 + $last}] $last" "cpu_so_far_s = 1000" \
        "code_error_lsb = [expr {max(abs($first), abs($last))}]" "codes_off = 0" "cpu_s = 1000" "end = 1"]
}

proc run_facts {seeds} {
    return [dict create commit abc1234 started "2026-01-01 00:00 UTC" written "2026-01-01 01:00 UTC" \
        corner ss_cold corner_text "ss, 1.62 V, -40 C" seeds $seeds inputs {0 255} command "make yield"]
}

# The row of one seed in the samples table
proc sample_row {text seed} {
    foreach line [split $text \n] {
        if {[string match "| $seed | *" $line] && [llength [split $line |]] > 8} {
            return $line
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

test record-read {a finished record is read with its inputs in order} -body {
    set folder [makeDirectory yield_read_good]
    set record [yield_table::read_record [write_record $folder ss_cold_sample_1 [finished 1 0 -1]]]
    list [dict get $record inputs_done] [dict get $record cpu_so_far_s] [yield_table::state $record]
} -result {{{0 0 0} {255 254 -1}} 1000 done}

test record-garbled {a line that is not name = value fails} -body {
    set folder [makeDirectory yield_read_garbled]
    yield_table::read_record [write_record $folder s [list "seed = 1" "trim code 17"]]
} -returnCodes error -match glob -result {*line 2*not name = value}

test record-input-garbled {an input line without an integer error fails} -body {
    set folder [makeDirectory yield_read_input]
    yield_table::read_record [write_record $folder s [list "seed = 1" "input = 0 0 x"]]
} -returnCodes error -match glob -result {*input '0 0 x' is not ideal, code and error}

test record-failed {a failure line makes the sample failed} -body {
    set folder [makeDirectory yield_read_failed]
    set lines [lrange [finished 1 0 0] 0 8]
    lappend lines "failure = run1: ngspice exited with an error"
    yield_table::state [yield_table::read_record [write_record $folder s $lines]]
} -result failed

test record-open {a record cut short is open} -body {
    set folder [makeDirectory yield_read_open]
    yield_table::state [yield_table::read_record [write_record $folder s [lrange [finished 1 0 0] 0 9]]]
} -result open

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

test table-worst {the worst error is the larger one, in either order} -body {
    set results {}
    foreach pair {{0 1} {1 0}} {
        set folder [makeDirectory yield_worst_[join $pair _]]
        write_record $folder ss_cold_sample_1 [finished 1 [lindex $pair 0] 0]
        write_record $folder ss_cold_sample_2 [finished 2 0 [expr {-[lindex $pair 1]}]]
        set text [yield_table::document [run_facts {1 2}] [yield_table::records $folder ss_cold {1 2}]]
        lappend results [regexp {worst code error over the finished samples is 1 LSB} $text]
    }
    set results
} -result {1 1}

test table-missing-sample {a seed without a folder is open} -body {
    set folder [makeDirectory yield_missing]
    write_record $folder ss_cold_sample_1 [finished 1 0 0]
    set text [yield_table::document [run_facts {1 2}] [yield_table::records $folder ss_cold {1 2}]]
    string match "*open, 0 of 2 inputs converted*" [sample_row $text 2]
} -result 1

test table-other-seed {a record of another seed is not taken} -body {
    set folder [makeDirectory yield_other_seed]
    write_record $folder ss_cold [finished 3 1 1]
    set records [yield_table::records $folder ss_cold {1}]
    dict get $records 1 inputs_done
} -result {}

test table-error-cells {each input's error stands under its seed} -body {
    set folder [makeDirectory yield_error_cells]
    write_record $folder ss_cold_sample_1 [finished 1 -1 0]
    write_record $folder ss_cold_sample_2 [finished 2 0 1]
    set text [yield_table::document [run_facts {1 2}] [yield_table::records $folder ss_cold {1 2}]]
    list [regexp -line {^\| 0 \| -1 \| 0 \|$} $text] [regexp -line {^\| 255 \| 0 \| 1 \|$} $text]
} -result {1 1}

cleanupTests
