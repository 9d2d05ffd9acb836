# ============================================================================
# test_adc_measure.tcl  tests of the adc bench figures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_measure.tcl]

set scratch [makeDirectory adc_measure_scratch]

# ----------------------------------------------------------------------------
# synthetic conversion record
# ----------------------------------------------------------------------------

# Writes a wave with one valid pulse per entry of codes. Each conversion's
# input is held from 10 ns before its sampling instant (the fall of samp),
# and another value sits on the input at the rise of samp, so a wrong edge
# reads a wrong input.
# shifts, if given, adds an offset to each conversion's code as read.
proc write_wave {path codes {vref 1.2} {high 1.8} {shifts {}}} {
    set step 0.1e-9
    set period 120e-9
    set lsb [expr {2.0 * $vref / 256}]
    set handle [open $path w]
    puts $handle "time v(clk) v(valid) v(samp_l) v(src_p) v(src_n) v(vref_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)"
    set count [llength $codes]
    set samples [expr {int(($count + 1) * $period / $step)}]
    for {set index 0} {$index <= $samples} {incr index} {
        set time [expr {$index * $step}]
        set conversion [expr {int($time / $period)}]
        set phase [expr {$time - $conversion * $period}]
        set sampling [expr {$phase < 20e-9}]
        set held [expr {$conversion < $count ? [lindex $codes $conversion] : 0}]
        set shown [expr {$conversion >= 1 ? [lindex $codes [expr {$conversion - 1}]] : 0}]
        if {$conversion >= 1 && [llength $shifts] >= $conversion} {
            incr shown [lindex $shifts [expr {$conversion - 1}]]
        }
        set early [expr {$phase < 10e-9}]
        set differential [expr {$early ? 0.9 : ($held + 0.5) * $lsb - $vref}]
        set valid [expr {$conversion >= 1 && $phase >= 1e-9 && $phase < 11e-9 ? $high : 0}]
        set line [list $time 0 $valid [expr {$sampling ? $high : 0}] \
            [expr {0.6 + $differential / 2}] [expr {0.6 - $differential / 2}] $vref]
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend line [expr {($shown >> $bit) & 1 ? $high : 0}]
        }
        puts $handle $line
    }
    close $handle
}

proc write_log {path lines} {
    set handle [open $path w]
    puts $handle "some ngspice output"
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}

# ----------------------------------------------------------------------------
# ideal code
# ----------------------------------------------------------------------------

test ideal-mid "zero input is code 128" {
    adc_measure::ideal_code 0.0 1.2
} 128

test ideal-quarter "sign and weight of the input" {
    list [adc_measure::ideal_code 0.6 1.2] [adc_measure::ideal_code -0.6 1.2] \
        [adc_measure::ideal_code 0.3 1.2]
} {192 64 160}

test ideal-ends "full scale and over-range clip" {
    set lsb [expr {2.4 / 256}]
    list [adc_measure::ideal_code [expr {-1.2 + 0.5 * $lsb}] 1.2] \
        [adc_measure::ideal_code [expr {1.2 - 0.5 * $lsb}] 1.2] \
        [adc_measure::ideal_code 2.0 1.2] [adc_measure::ideal_code -2.0 1.2]
} {0 255 255 0}

test ideal-reference "full scale follows vref" {
    adc_measure::ideal_code 0.3 0.6
} 192

test ideal-bad-reference "a zero reference fails" -body {
    adc_measure::ideal_code 0.1 0
} -returnCodes error -match glob -result "*not positive*"

# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------

test crossings-direction "rise and fall are told apart" {
    set times {0 1 2 3 4 5}
    set values {0 0 2 2 0 0}
    list [adc_measure::crossings $times $values 1 rise] [adc_measure::crossings $times $values 1 fall]
} {1.5 3.5}

test value-at "interpolates between samples" {
    adc_measure::value_at {0 1 2} {0 10 30} 1.5
} 20.0

test value-at-outside "a time outside the record fails" -body {
    adc_measure::value_at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result "*outside*"

# ----------------------------------------------------------------------------
# conversions
# ----------------------------------------------------------------------------

test conversions-known "codes and ideal codes of a known record" {
    set path [file join $scratch known.txt]
    write_wave $path {5 200 17 128}
    set records [adc_measure::conversions [adc_measure::read_wave $path]]
    set result {}
    foreach record $records {
        lappend result [lindex $record 3] [lindex $record 4]
    }
    set result
} {5 5 200 200 17 17 128 128}

test conversions-offset-code "a code one off is seen as one off" {
    set path [file join $scratch off.txt]
    write_wave $path {40 41}
    set records [adc_measure::conversions [adc_measure::read_wave $path]]
    lset records 0 4 42
    adc_measure::code_error $records
} 2

test conversions-mid-level-bit "a bit between the rails fails" -body {
    set path [file join $scratch mid.txt]
    write_wave $path {3 3} 1.2 1.8
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    set fixed {}
    foreach line $lines {
        if {[string is double -strict [lindex $line 0]]} {
            lset line 14 0.9
        }
        lappend fixed $line
    }
    set handle [open $path w]
    puts $handle [join $fixed \n]
    close $handle
    adc_measure::conversions [adc_measure::read_wave $path]
} -returnCodes error -match glob -result "*neither low nor high*"

# ----------------------------------------------------------------------------
# worst code error
# ----------------------------------------------------------------------------

test code-error-order-a "worst first" {
    adc_measure::code_error {{0 0 1.2 10 13} {0 0 1.2 20 21} {0 0 1.2 30 30}}
} 3

test code-error-order-b "worst last" {
    adc_measure::code_error {{0 0 1.2 30 30} {0 0 1.2 20 21} {0 0 1.2 10 13}}
} 3

test code-error-sign "an error below the ideal code counts" {
    list [adc_measure::code_error {{0 0 1.2 10 8} {0 0 1.2 20 21}}] \
        [adc_measure::code_error {{0 0 1.2 20 21} {0 0 1.2 10 8}}]
} {2 2}

test code-error-empty "no record fails" -body {
    adc_measure::code_error {}
} -returnCodes error -match glob -result "*no conversion*"

# ----------------------------------------------------------------------------
# inputs off their code
# ----------------------------------------------------------------------------

test codes-off-either-sign "one code above and one below count two" {
    adc_measure::codes_off {{0 0 1.2 10 11} {0 0 1.2 20 19} {0 0 1.2 30 30}}
} 2

test codes-off-none "every code on its input gives zero" {
    adc_measure::codes_off {{0 0 1.2 10 10} {0 0 1.2 255 255} {0 0 1.2 0 0}}
} 0

test codes-off-count "a code three off counts once" {
    adc_measure::codes_off {{0 0 1.2 10 13} {0 0 1.2 20 20}}
} 1

test codes-off-ends "misses first and last both count" {
    list [adc_measure::codes_off {{0 0 1.2 5 6} {0 0 1.2 6 6} {0 0 1.2 7 6}}] \
        [adc_measure::codes_off {{0 0 1.2 7 6} {0 0 1.2 6 6} {0 0 1.2 5 6}}]
} {2 2}

test codes-off-empty "no record fails" -body {
    adc_measure::codes_off {}
} -returnCodes error -match glob -result "*no conversion*"

test codes-off-garbled "a code that is not a number fails" -body {
    adc_measure::codes_off {{0 0 1.2 10 1x} {0 0 1.2 20 20}}
} -returnCodes error -match glob -result "*no integer codes*"

test codes-off-short "a record without its code fails" -body {
    adc_measure::codes_off {{0 0 1.2 10} {0 0 1.2 20 20}}
} -returnCodes error -match glob -result "*not instant*"

# ----------------------------------------------------------------------------
# wave file faults
# ----------------------------------------------------------------------------

test wave-missing "a missing wave file fails" -body {
    adc_measure::read_wave [file join $scratch absent.txt]
} -returnCodes error -match glob -result "*no wave file*"

test wave-garbled "a garbled number fails" -body {
    adc_measure::read_wave [file join $root tests cases adc_wave_garbled.txt]
} -returnCodes error -match glob -result "*not a number*"

test wave-short-line "a short line fails" -body {
    adc_measure::read_wave [file join $root tests cases adc_wave_short.txt]
} -returnCodes error -match glob -result "*fields*"

# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------

test power-known "delivered charge gives positive power" {
    set lines {{charge_window 1e-6 11e-6} {charge_vdd -1e-9 1.8} {charge_vref -0.5e-9 1.2}}
    format %.3f [adc_measure::power_uw $lines]
} 240.000

test power-order "vdd and vref are weighted by their own voltages" {
    set lines {{charge_vref -1e-9 1.2} {charge_window 0 1e-5} {charge_vdd -1e-9 1.8}}
    format %.3f [adc_measure::power_uw $lines]
} 300.000

test power-missing "a missing charge line fails" -body {
    adc_measure::power_uw {{charge_window 0 1e-5} {charge_vdd -1e-9 1.8}}
} -returnCodes error -match glob -result "*charge_vref*"

test power-garbled "a garbled charge fails" -body {
    adc_measure::power_uw {{charge_window 0 1e-5} {charge_vdd nan 1.8} {charge_vref -1e-9 1.2}}
} -returnCodes error -match glob -result "*not a number*"

test power-window "an empty window fails" -body {
    adc_measure::power_uw {{charge_window 1e-5 1e-5} {charge_vdd -1e-9 1.8} {charge_vref -1e-9 1.2}}
} -returnCodes error -match glob -result "*empty*"

# ----------------------------------------------------------------------------
# lowest top plate
# ----------------------------------------------------------------------------

test top-order-a "lowest first" {
    adc_measure::lowest_top {{top_low tp0 -0.2} {top_low tp1 0.1} {charge_vdd 1 1}}
} {-0.2 tp0}

test top-order-b "lowest last" {
    adc_measure::lowest_top {{top_low tp1 0.1} {top_low tn3 -0.2}}
} {-0.2 tn3}

test top-none "no top line fails" -body {
    adc_measure::lowest_top {{charge_vdd 1 1}}
} -returnCodes error -match glob -result "*no top_low*"

# ----------------------------------------------------------------------------
# runs combined into the bench's figures
# ----------------------------------------------------------------------------

set run_lines {
    "post charge_window 1e-6 2e-6" "post charge_vdd -1e-10 1.8" "post charge_vref -5e-11 1.2"
}

proc make_run {name codes lines {shifts {}}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write_wave [file join $folder adc_wave.txt] $codes 1.2 1.8 $shifts
    write_log [file join $folder adc.log] $lines
    return $folder
}

test run-known "figures of a known run, first conversion discarded" {
    set folder [make_run known {100 0 15 16 63} [list {*}$run_lines "post top_low tp0 0.21" "post top_low tn4 0.12"]]
    set run [adc_measure::run_figures $folder 4]
    list [llength [dict get $run records]] [lmap record [dict get $run records] {lindex $record 4}] \
        [format %.3e [dict get $run joules]] [format %.2e [dict get $run seconds]] [dict get $run lowest] [dict get $run where]
} {4 {0 15 16 63} 2.400e-10 1.00e-06 0.12 tn4}

test run-short "a run with too few conversions fails" -body {
    adc_measure::run_figures [make_run short {100 0 15} [list {*}$run_lines "post top_low tp0 0.2"]] 4
} -returnCodes error -match glob -result "*only 3 conversions*"

test run-no-log "a run without its log fails" -body {
    set folder [make_run nolog {100 0 15 16 63} {}]
    file delete [file join $folder adc.log]
    adc_measure::run_figures $folder 4
} -returnCodes error -match glob -result "*no log*"

test run-no-top "a run without top-plate lines fails" -body {
    adc_measure::run_figures [make_run notop {100 0 15 16 63} $run_lines] 4
} -returnCodes error -match glob -result "*no top_low*"

proc run_of {codes ideal joules seconds lowest where} {
    set records {}
    foreach code $codes target $ideal {
        lappend records [list 0 0 1.2 $target $code]
    }
    return [dict create records $records joules $joules seconds $seconds lowest $lowest where $where]
}

test summary-known "two runs, inputs kept in order, one code off of either sign" {
    set first [run_of {0 16 15} {0 15 15} 1e-10 1e-6 0.2 tp1]
    set second [run_of {128 127} {128 128} 3e-10 1e-6 0.1 tn3]
    set figures [adc_measure::summary [list $first $second]]
    list [lmap record [dict get $figures records] {lindex $record 4}] [dict get $figures code_error_lsb] \
        [dict get $figures codes_off] [format %.1f [dict get $figures power_uw]] \
        [dict get $figures top_low_v] [dict get $figures top_low_node]
} {{0 16 15 128 127} 1 2 200.0 0.1 tn3}

test summary-order "the lowest top plate is found in either order" {
    set first [run_of {0} {0} 1e-10 1e-6 0.1 tn3]
    set second [run_of {1} {1} 1e-10 1e-6 0.2 tp1]
    set figures [adc_measure::summary [list $first $second]]
    list [dict get $figures top_low_v] [dict get $figures top_low_node]
} {0.1 tn3}

test summary-power-weight "power is energy over the summed windows" {
    set first [run_of {0} {0} 1e-10 1e-6 0.1 tn3]
    set second [run_of {1} {1} 5e-10 3e-6 0.2 tp1]
    format %.1f [dict get [adc_measure::summary [list $first $second]] power_uw]
} {150.0}

test summary-empty "no run fails" -body {
    adc_measure::summary {}
} -returnCodes error -match glob -result "*no run*"

test table-known "the code table lists input, ideal code, code and error" {
    set path [file join $scratch codes.txt]
    adc_measure::write_table {{0 -0.0047 1.2 127 128} {0 0.0047 1.2 128 128}} $path
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [llength $lines] [lindex $lines 1 4] [lindex $lines 2 4]
} {3 1 0}

test table-model "the model's codes follow in their own column" {
    set path [file join $scratch codes_model.txt]
    adc_measure::write_table {{0 -0.0047 1.2 127 128} {0 0.0047 1.2 128 128}} $path {127 129}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $lines 0 end] [lindex $lines 1 5] [lindex $lines 2 5]
} {model 127 129}

test table-model-short "fewer model codes than inputs fail" -body {
    adc_measure::write_table {{0 -0.0047 1.2 127 128} {0 0.0047 1.2 128 128}} \
        [file join $scratch codes_short.txt] {127}
} -returnCodes error -match glob -result "*1 model codes for 2 inputs*"

# ----------------------------------------------------------------------------
# agreement with the model
# ----------------------------------------------------------------------------

test agreement-known "the worst difference over the inputs" {
    adc_measure::model_agreement {10 20 30} {10 22 29}
} 2

test agreement-order "the same worst with the larger miss last, and below" {
    list [adc_measure::model_agreement {30 20 10} {29 20 13}] \
        [adc_measure::model_agreement {10 20 30} {13 20 29}] \
        [adc_measure::model_agreement {13 20 29} {10 20 30}]
} {3 3 3}

test agreement-equal "equal codes agree to zero" {
    adc_measure::model_agreement {0 128 255} {0 128 255}
} 0

test agreement-missing "a model code missing fails" -body {
    adc_measure::model_agreement {10 20 30} {10 20}
} -returnCodes error -match glob -result "*3 transistor codes against 2 model codes*"

test agreement-empty "no codes fail" -body {
    adc_measure::model_agreement {} {}
} -returnCodes error -match glob -result "*no transistor code*"

test agreement-garbled "a model code that is not a number fails" -body {
    adc_measure::model_agreement {10 20} {10 x}
} -returnCodes error -match glob -result "*not both integers*"

cleanupTests
