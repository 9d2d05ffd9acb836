# ============================================================================
# test_trim.tcl  trim search against a behavioural comparator
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim_search.tcl]

set cases   [file join $root tests cases]
set netlist [file join $cases behavioural_comparator.spice]
set library [file join $cases behavioural_cells.spice]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Offset in mV of the behavioural comparator, as its B sources compute it.
proc model_offset {model code temp vdd} {
    dict with model {}
    set strength [expr {$strength_mv * (1 + $strength_tc * ($temp - 27) + $strength_vc * ($vdd - 1.8))}]
    return [expr {$offset_mv + $offset_tc * ($temp - 27) - ($code - 16) * $strength}]
}

# Figures that the search must find, worked out from the model directly.
proc expected_figures {model vdd temp} {
    set low 0
    for {set code 0} {$code < 32} {incr code} {
        if {[model_offset $model $code 27 1.8] >= 0} {
            set low $code
        }
    }
    set other [expr {$low < 31 ? $low + 1 : 30}]
    set chosen $low
    if {abs([model_offset $model $other 27 1.8]) < abs([model_offset $model $low 27 1.8])} {
        set chosen $other
    }
    return [dict create \
        trim_code          $chosen \
        offset_mv          [expr {abs([model_offset $model $chosen $temp $vdd])}] \
        pretrim_offset_mv  [expr {abs([model_offset $model 16 $temp $vdd])}] \
        strength_trim_mv   [expr {abs([model_offset $model $low 27 1.8] - [model_offset $model $other 27 1.8])}] \
        strength_corner_mv [expr {abs([model_offset $model $low $temp $vdd] - [model_offset $model $other $temp $vdd])}]]
}

# One run of the trim procedure on the behavioural comparator.
proc run_model {model vdd temp} {
    global netlist library
    set folder [makeDirectory run_[clock clicks]]
    set header [file join $folder header.spice]
    set file [open $header w]
    puts $file ".temp $temp"
    puts $file ".param vdd=$vdd vref=1.2"
    dict for {name value} $model {
        puts $file ".param $name=$value"
    }
    close $file
    return [trim::run $header $netlist $library $folder $vdd $temp]
}

proc close_to {found expected tolerance} {
    return [expr {abs($found - $expected) <= $tolerance}]
}

proc check_figures {found expected} {
    set wrong {}
    if {[dict get $found trim_code] != [dict get $expected trim_code]} {
        lappend wrong "trim_code [dict get $found trim_code] not [dict get $expected trim_code]"
    }
    foreach name {offset_mv pretrim_offset_mv strength_trim_mv strength_corner_mv} {
        if {![close_to [dict get $found $name] [dict get $expected $name] 0.05]} {
            lappend wrong "$name [dict get $found $name] not [dict get $expected $name]"
        }
    }
    return $wrong
}

# A complete, consistent set of results for the figure tests.
proc sample_results {} {
    return [dict create \
        code_low 19 code_other 20 \
        offset_trim_low 1.6 offset_trim_other -0.3 \
        offset_corner_low 0.85 offset_corner_other -0.86 offset_corner_zero 5.96 \
        bias_trim 9.0 bias_corner 11.5 runs 75 unresolved 0 incomplete 0 \
        bracket_failures 0 end 1]
}

proc results_text {results} {
    set lines {"Circuit: * comparator trim and offset"}
    dict for {name value} $results {
        lappend lines "RESULT $name $value"
    }
    return [join $lines \n]
}

set positive [dict create offset_mv 7.3 offset_tc 0.02 strength_mv 1.9 strength_tc 1e-3 strength_vc 0.2]
set negative [dict create offset_mv -11.1 offset_tc 0.02 strength_mv 2.3 strength_tc 1e-3 strength_vc 0.2]

# ----------------------------------------------------------------------------
# Searches on the behavioural comparator
# ----------------------------------------------------------------------------

test trim-positive-cold {positive offset, seen at 1.62 V and -40 C} -body {
    set found [run_model $positive 1.62 -40]
    check_figures $found [expected_figures $positive 1.62 -40]
} -result {}

test trim-positive-code {positive offset needs a code above zero trim} -body {
    dict get [run_model $positive 1.62 -40] trim_code
} -result 20

test trim-negative-hot {negative offset, seen at 1.62 V and 85 C} -body {
    set found [run_model $negative 1.62 85]
    check_figures $found [expected_figures $negative 1.62 85]
} -result {}

test trim-negative-code {negative offset needs a code below zero trim} -body {
    dict get [run_model $negative 1.62 85] trim_code
} -result 11

test trim-strength-change {corner strength differs from the trim strength} -body {
    set found [run_model $negative 1.62 85]
    list [close_to [dict get $found strength_trim_mv] 2.3 0.05] \
        [close_to [dict get $found strength_corner_mv] 2.3506 0.05]
} -result {1 1}

test trim-bias-temperature {bias current follows the temperature} -body {
    set found [run_model $positive 1.62 -40]
    expr {[dict get $found bias_corner_ua] > 1.1 * [dict get $found bias_trim_ua]}
} -result 1

test trim-beyond-codes {offset beyond the trim range keeps its residual} -body {
    set model [dict replace $negative offset_mv -45]
    set found [run_model $model 1.62 85]
    check_figures $found [expected_figures $model 1.62 85]
} -result {}

test trim-beyond-codes-code {offset beyond the trim range ends at code 0} -body {
    dict get [run_model [dict replace $negative offset_mv -45] 1.62 85] trim_code
} -result 0

test trim-out-of-range {offset beyond the search range fails} -body {
    run_model [dict replace $positive offset_mv 80] 1.62 -40
} -returnCodes error -match glob -result {offset outside*}

test trim-missing-netlist {a missing netlist fails} -body {
    set folder [makeDirectory run_missing]
    set header [file join $folder header.spice]
    set file [open $header w]
    puts $file ".param vdd=1.62 vref=1.2"
    close $file
    trim::run $header [file join $folder none.spice] $library $folder 1.62 -40
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------------

test parse-good {a complete log is read} -body {
    dict get [trim::parse [results_text [sample_results]]] offset_corner_zero
} -result 5.96

test parse-empty {an empty log fails} -body {
    trim::parse ""
} -returnCodes error -match glob -result {result * is missing}

test parse-truncated {a log without its end marker fails} -body {
    trim::parse [results_text [dict remove [sample_results] end]]
} -returnCodes error -result {result end is missing}

test parse-garbled {a value that is not a number fails} -body {
    trim::parse [results_text [dict replace [sample_results] offset_trim_low 1.6e]]
} -returnCodes error -match glob -result {result offset_trim_low is not a number*}

test parse-empty-value {a result without a value fails} -body {
    trim::parse [string map {"RESULT runs 75" "RESULT runs"} [results_text [sample_results]]]
} -returnCodes error -match glob -result {result runs is not a number*}

test parse-twice {a result given twice fails} -body {
    trim::parse "[results_text [sample_results]]\nRESULT runs 75"
} -returnCodes error -result {result runs given twice}

test parse-error-line {an ngspice error fails} -body {
    trim::parse "[results_text [sample_results]]\nError: no such vector v(out)"
} -returnCodes error -match glob -result {ngspice reported*}

test parse-timestep {a timestep failure fails} -body {
    trim::parse "[results_text [sample_results]]\ndoAnalyses: TRAN:  Timestep too small"
} -returnCodes error -match glob -result {ngspice reported*}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figures-other-nearer {the neighbour nearer zero is chosen} -body {
    set found [trim::figures [sample_results] -40]
    list [dict get $found trim_code] [dict get $found offset_mv]
} -result {20 0.860}

test figures-low-nearer {the same choice with the neighbours swapped} -body {
    set results [dict replace [sample_results] offset_trim_low 0.3 offset_trim_other -1.6]
    set found [trim::figures $results -40]
    list [dict get $found trim_code] [dict get $found offset_mv]
} -result {19 0.850}

test figures-signed {the signed offset keeps the chosen code's sign} -body {
    list [dict get [trim::figures [sample_results] -40] offset_signed_mv] \
        [dict get [trim::figures [dict replace [sample_results] offset_trim_low 0.3 offset_trim_other -1.6] -40] offset_signed_mv]
} -result {-0.860 0.850}

test figures-strength {strengths come from the two codes} -body {
    set found [trim::figures [sample_results] -40]
    list [dict get $found strength_trim_mv] [dict get $found strength_corner_mv] \
        [dict get $found pretrim_offset_mv]
} -result {1.900 1.710 5.960}

test figures-incomplete {a transient that stopped early fails} -body {
    trim::figures [dict replace [sample_results] incomplete 1] -40
} -returnCodes error -match glob -result {1 transients stopped early}

test figures-bracket {an offset outside the range fails} -body {
    trim::figures [dict replace [sample_results] bracket_failures 2] -40
} -returnCodes error -match glob -result {offset outside*}

test figures-not-converged {neighbours on the wrong sides fail} -body {
    trim::figures [dict replace [sample_results] offset_trim_low -1.6 offset_trim_other 0.3] -40
} -returnCodes error -match glob -result {trim search did not converge*}

test figures-temperature {a bias that ignores the temperature fails} -body {
    trim::figures [dict replace [sample_results] bias_corner 9.0] -40
} -returnCodes error -match glob -result {bias current*}

test figures-no-runs {no decisions fails} -body {
    trim::figures [dict replace [sample_results] runs 0] -40
} -returnCodes error -result {no decision was simulated}

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

test bench-missing-input {the bench exits non-zero on a missing netlist} -body {
    set folder [makeDirectory bench_missing]
    set script [file join $root benches trim.tcl]
    set command [list env SIGNOFF_HEADER=[file join $folder none.spice] \
        SIGNOFF_NETLIST=[file join $folder none.spice] SIGNOFF_DIR=$folder \
        SIGNOFF_VDD=1.62 SIGNOFF_TEMP=-40 tclsh $script]
    catch {exec {*}$command 2>@1} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

cleanupTests
