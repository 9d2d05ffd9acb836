# ============================================================================
# test_sample_linearity.tcl  per-sample DNL figures and the two-pass deck
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts sample_linearity.tcl]

proc linearity_of {dnl missing} {
    return [dict create dnl_lsb $dnl missing_codes $missing inl_lsb 0.1]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figures-known {DNL and missing codes of both weight sets} -body {
    linearity::figures [linearity_of 0.21 0] [linearity_of 0.43 0]
} -result {sample_dnl_lsb 0.2100 sample_missing_codes 0 sample_dnl_mim_lsb 0.4300 sample_missing_codes_mim 0 sample_pass_mim 1}

test figures-swapped {the sets swapped give their figures swapped} -body {
    set found [linearity::figures [linearity_of 0.43 0] [linearity_of 0.21 0]]
    list [dict get $found sample_dnl_lsb] [dict get $found sample_dnl_mim_lsb]
} -result {0.4300 0.2100}

test figures-fail-dnl {a draw beyond 0.5 LSB fails the sample} -body {
    dict get [linearity::figures [linearity_of 0.21 0] [linearity_of 0.51 0]] sample_pass_mim
} -result 0

test figures-fail-missing {a missing code fails the sample within 0.5 LSB} -body {
    dict get [linearity::figures [linearity_of 0.21 0] [linearity_of 0.3 1]] sample_pass_mim
} -result 0

test figures-nominal-no-bearing {the flag follows the draw, not the nominal weights} -body {
    dict get [linearity::figures [linearity_of 0.9 2] [linearity_of 0.3 0]] sample_pass_mim
} -result 1

test figures-missing {a linearity without its DNL fails} -body {
    linearity::figures [dict remove [linearity_of 0.21 0] dnl_lsb] [linearity_of 0.3 0]
} -returnCodes error -result {no dnl_lsb in the nominal linearity}

test figures-garbled {a DNL that is not a number fails} -body {
    linearity::figures [linearity_of 0.21 0] [linearity_of 0.3x 0]
} -returnCodes error -result {dnl_lsb of the drawn linearity is not a number}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

proc sample_matrix {} {
    set matrix [dict create]
    foreach name [model::matrix_names] {
        dict set matrix $name [expr {[lindex $name 0] eq "self" ? 30.0 : 0.0}]
    }
    return $matrix
}

test parameters-complete {the matrix, the replica and the budget delays make a whole file} -body {
    set parameters [linearity::parameters [sample_matrix] {crep_p 8.3 crep_n 8.4 cx_p 21.9} 0.5 1.2 -40 1.25]
    set path [model::write_params [file join [makeDirectory linearity] sample.params] $parameters]
    list [dict get $parameters crep_n] [dict get $parameters offset_mv] [dict get $parameters delay_ns] \
        [dict exists $parameters cx_p] [file exists $path]
} -result {8.4 1.25 3.0 0 1}

test parameters-no-replica {buses without the replica fail} -body {
    linearity::parameters [sample_matrix] {crep_p 8.3 cx_p 21.9} 0.5 1.2 -40 1.25
} -returnCodes error -match glob -result {*crep_n*}

# ----------------------------------------------------------------------------
# Two passes of one deck
# ----------------------------------------------------------------------------

set deck "* weights\n.include h\nv1 a 0 1\n.control\nset num_threads=1\nac lin 1 1e6 1e6\necho \"RESULT fine tp0 \$&w\"\n.endc\n.end"

test two-pass-order {the second pass follows alterparam and reset, and prints NOMINAL} -body {
    set lines [split [linearity::two_pass $deck] \n]
    list [lsearch $lines {echo "RESULT fine tp0 $&w"}] [lsearch $lines {alterparam mismatch_factor = 0}] \
        [lsearch $lines reset] [lsearch $lines {echo "NOMINAL fine tp0 $&w"}] [lsearch $lines .endc]
} -result {6 7 8 11 12}

test two-pass-no-control {a deck without a control block fails} -body {
    linearity::two_pass "* weights\nv1 a 0 1\n.end"
} -returnCodes error -result {deck has no control block}

test nominal-text {second-pass lines are read as results, first-pass lines dropped} -body {
    linearity::nominal_text "RESULT fine tp0 36.5\nNOMINAL fine tp0 36.1\nNOMINAL end fine"
} -result "RESULT fine tp0 36.1\nRESULT end fine"

cleanupTests
