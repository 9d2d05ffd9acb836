# ============================================================================
# test_staircase.tcl  tests of the staircase code widths
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts staircase.tcl]

# records of the bench's inputs through a converter whose transitions into
# the codes given are moved to the levels given, the rest ideal
proc records_of {moved {vref 1.2}} {
    set records {}
    foreach x [staircase::inputs] {
        set code [expr {int(floor($x))}]
        dict for {k level} $moved {
            if {$x >= $level && $code < $k} {
                set code $k
            }
            if {$x < $level && $code >= $k} {
                set code [expr {$k - 1}]
            }
        }
        set differential [expr {$x * 2.0 * $vref / 256 - $vref}]
        lappend records [list 1e-6 $differential $vref $code $code]
    }
    return $records
}

proc rounded {figures name} {
    return [format %.2f [dict get $figures $name]]
}

# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

test inputs_grid {two windows 0.2 LSB apart} -body {
    set inputs [staircase::inputs]
    list [llength $inputs] [lindex $inputs 0] [lindex $inputs 29] [lindex $inputs 30] [lindex $inputs end]
} -result {55 10.250 16.050 17.250 22.050}

test inputs_runs {runs of eight in order, the last one shorter} -body {
    set runs [staircase::runs [staircase::inputs]]
    list [llength $runs] [lindex $runs 0 0] [lindex $runs 1 0] [llength [lindex $runs end]]
} -result {7 10.250 11.850 7}

test deck_code {the deck centres code c at c + 0.5 LSB} -body {
    staircase::deck_code 12.45
} -result 11.950

test position_ends {negative full scale, zero and positive full scale} -body {
    lmap differential {-1.2 0 1.2 0.009375} {format %.3f [staircase::position $differential 1.2]}
} -result {0.000 128.000 256.000 129.000}

# ----------------------------------------------------------------------------
# known transfers
# ----------------------------------------------------------------------------

test ideal {an ideal converter gives widths of 1 LSB} -body {
    set figures [staircase::linearity [records_of {}] $staircase::codes]
    list [rounded $figures dnl_lsb] [dict get $figures missing_codes] \
        [format %.2f [dict get $figures transitions 12]] [format %.2f [dict get $figures widths 19]]
} -result {0.00 0 11.95 1.00}

test narrow_code {code 12 from 12.4 to 12.6 LSB is 0.2 LSB wide} -body {
    set figures [staircase::linearity [records_of {12 12.4 13 12.6}] $staircase::codes]
    list [rounded $figures dnl_lsb] [dict get $figures worst_code] \
        [format %.2f [dict get $figures widths 12]] [format %.2f [dict get $figures widths 13]]
} -result {0.80 12 0.20 1.40}

test late_transition {a transition 0.6 LSB late narrows the code below it} -body {
    set figures [staircase::linearity [records_of {20 20.6}] $staircase::codes]
    list [rounded $figures dnl_lsb] [dict get $figures worst_code] \
        [format %.2f [dict get $figures widths 19]] [format %.2f [dict get $figures widths 20]]
} -result {0.60 19 1.60 0.40}

test missing_code {a code that no input gives has no width} -body {
    set figures [staircase::linearity [records_of {13 12.0}] $staircase::codes]
    list [rounded $figures dnl_lsb] [dict get $figures missing_codes] [format %.2f [dict get $figures widths 12]]
} -result {1.00 1 0.00}

test worst_first_window {a wide code 12 outweighs a narrow code 19} -body {
    set figures [staircase::linearity [records_of {13 13.6 14 14.6 15 15.6 20 19.8}] $staircase::codes]
    list [rounded $figures dnl_lsb] [dict get $figures worst_code]
} -result {0.60 12}

test worst_second_window {the same figures swapped between the windows} -body {
    set figures [staircase::linearity [records_of {13 12.8 20 19.4 21 20.4}] $staircase::codes]
    list [rounded $figures dnl_lsb] [dict get $figures worst_code]
} -result {0.60 19}

test order_free {records in any order give the same widths} -body {
    set records [records_of {12 12.4 13 12.6}]
    set reversed [lreverse $records]
    expr {[dict get [staircase::linearity $records {12}] widths] eq \
        [dict get [staircase::linearity $reversed {12}] widths]}
} -result 1

# ----------------------------------------------------------------------------
# refused inputs
# ----------------------------------------------------------------------------

test short_record {a record without its code fails} -body {
    staircase::linearity [list {1e-6 0.1 1.2 138} {1e-6 0.2 1.2 149 149}] {138}
} -returnCodes error -match glob -result {record * is not instant, input, reference, ideal, code}

test garbled_code {a code that is not an integer fails} -body {
    staircase::linearity [list {1e-6 0.1 1.2 138 x} {1e-6 0.2 1.2 149 149}] {138}
} -returnCodes error -match glob -result {record * has no input or no integer code}

test not_bracketed {a transition beyond the staircase fails} -body {
    staircase::linearity [records_of {}] {22}
} -returnCodes error -result {no input converts at or above code 23}

test below_range {a transition below the staircase fails} -body {
    staircase::linearity [records_of {}] {10}
} -returnCodes error -result {no input converts below code 10}

test repeated_input {an input given twice fails} -body {
    staircase::linearity [list {1e-6 0.1 1.2 138 138} {1e-6 0.1 1.2 138 138}] {138}
} -returnCodes error -match glob -result {input 138.66* LSB is given twice}

test no_codes {no code to measure fails} -body {
    staircase::linearity [records_of {}] {}
} -returnCodes error -result {no code to measure}

test bad_reference {a reference that is not positive fails} -body {
    staircase::position 0.1 0
} -returnCodes error -result {reference '0' is not positive}

cleanupTests
