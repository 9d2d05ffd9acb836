# ============================================================================
# test_model.tcl  model runs, linearity and SNDR on known cases
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_measure.tcl]
source [file join $root tests cases model_ideal.tcl]
set ideal [file join $root tests cases model_ideal.params]
set lsb [expr {2.4 / 256}]
set scratch [makeDirectory model_cases]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) < $tolerance}]
}

# A parameter file of the ideal array with some values changed, some names
# left out and some raw lines added, written as typed so that a broken file
# can be made
proc params_with {changes {drop {}} {extra {}}} {
    global scratch
    set parameters [dict merge [model_ideal::parameters] $changes]
    set path [file join $scratch model_[incr ::params_count].params]
    set file [open $path w]
    dict for {name value} $parameters {
        if {$name ni $drop} {
            puts $file "$name $value"
        }
    }
    foreach line $extra {
        puts $file $line
    }
    close $file
    return $path
}

# Shift of the edge below a code by a change of the ideal file
proc edge_shift {code changes} {
    global ideal
    set index [expr {$code - 1}]
    return [expr {[lindex [model::edges [params_with $changes]] $index] - [lindex [model::edges $ideal] $index]}]
}

# Edges of an ideal converter, with the widths of some codes changed
proc edges_with {widths} {
    global lsb
    set edges {}
    set level [expr {-127 * $lsb}]
    for {set k 1} {$k < 256} {incr k} {
        lappend edges $level
        set width 1.0
        if {[dict exists $widths $k]} {
            set width [dict get $widths $k]
        }
        set level [expr {$level + $width * $lsb}]
    }
    return $edges
}

proc sine_record {amplitude periods {spur 0} {spur_bin 1000}} {
    set record {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < 8192} {incr n} {
        lappend record [expr {$amplitude * sin(2 * $pi * $periods * $n / 8192.0 + 0.3)
                              + $spur * sin(2 * $pi * $spur_bin * $n / 8192.0)}]
    }
    return $record
}

# ----------------------------------------------------------------------------
# Linearity from code edges
# ----------------------------------------------------------------------------

test linearity-ideal {ideal edges give no DNL, INL or missing code} -body {
    set figures [model::linearity [edges_with {}]]
    list [near [dict get $figures dnl_lsb] 0 1e-9] [near [dict get $figures inl_lsb] 0 1e-9] \
        [dict get $figures missing_codes]
} -result {1 1 0}

# code 100 twice as wide; the mean step is 255/254 LSB
test linearity-wide {one code twice as wide} -body {
    set figures [model::linearity [edges_with {100 2.0}]]
    list [near [dict get $figures dnl_lsb] [expr {2 * 254 / 255.0 - 1}] 1e-9] \
        [near [lindex [dict get $figures dnl] 99] 0.99216 1e-4] [dict get $figures missing_codes]
} -result {1 1 0}

test linearity-missing {a code of no width is missing} -body {
    set figures [model::linearity [edges_with {100 0.0}]]
    list [dict get $figures missing_codes] [near [dict get $figures dnl_lsb] 1.0 1e-9]
} -result {1 1}

test linearity-worst-first {the larger error is taken when it comes first} -body {
    set figures [model::linearity [edges_with {10 0.2 200 1.5}]]
    near [dict get $figures dnl_lsb] [expr {1 - 0.2 * 254 / 253.7}] 1e-6
} -result 1

test linearity-worst-last {the larger error is taken when it comes last} -body {
    set figures [model::linearity [edges_with {10 1.5 200 0.2}]]
    near [dict get $figures dnl_lsb] [expr {1 - 0.2 * 254 / 253.7}] 1e-6
} -result 1

# A quarter LSB more on every code of the upper half bows the transfer
test linearity-inl {INL of a bowed transfer} -body {
    set widths {}
    for {set k 128} {$k < 255} {incr k} {
        dict set widths $k 1.25
    }
    set figures [model::linearity [edges_with $widths]]
    set step [expr {(127 + 127 * 1.25) / 254.0}]
    near [dict get $figures inl_lsb] [expr {abs(127 / $step - 127)}] 1e-6
} -result 1

test linearity-short {254 edges are refused} -body {
    model::linearity [lrange [edges_with {}] 1 end]
} -returnCodes error -match glob -result {254 edges*}

test linearity-garbled {an edge that is no number is refused} -body {
    model::linearity [lreplace [edges_with {}] 5 5 nan?]
} -returnCodes error -match glob -result {edge is not a number*}

# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

test sndr-spur {a spur a tenth of the tone gives 20 dB} -body {
    near [model::sndr [sine_record 1.0 3989 0.1] 3989] 20.0 0.01
} -result 1

test sndr-spur-half {a spur half as large gives 6 dB more} -body {
    near [model::sndr [sine_record 1.0 3989 0.05] 3989] 26.02 0.01
} -result 1

test sndr-quantised {an ideal 8-bit quantiser at -1 dBFS gives about 48.9 dB} -body {
    set codes {}
    foreach value [sine_record [expr {128 * pow(10, -1 / 20.0)}] 3989] {
        lappend codes [expr {min(255, max(0, int(floor($value + 128))))}]
    }
    near [model::sndr $codes 3989] 48.9 0.3
} -result 1

test sndr-wrong-bin {the tone is looked for in its own bin} -body {
    expr {[model::sndr [sine_record 1.0 3989 0.1] 1000] < -19}
} -result 1

test sndr-length {a record that is no power of two is refused} -body {
    model::sndr [lrange [sine_record 1.0 3989] 0 999] 300
} -returnCodes error -match glob -result {record of 1000 points*}

test sndr-garbled {a code that is no number is refused} -body {
    model::sndr [lreplace [sine_record 1.0 3989] 7 7 x] 3989
} -returnCodes error -match glob -result {code is not a number*}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

test run-centres {the ideal model converts code centres exactly} -body {
    set inputs {}
    set expected {}
    foreach code {0 1 15 16 63 64 127 128 191 192 254 255} {
        lappend inputs [expr {($code + 0.5) * $lsb - 1.2}]
        lappend expected $code
    }
    expr {[model::convert $ideal $inputs -noise 0] eq $expected}
} -result 1

test run-edges {the ideal model's edges lie on whole LSBs} -body {
    set worst 0.0
    set k 1
    foreach level [model::edges $ideal] {
        set worst [expr {max($worst, abs($level / $lsb - ($k - 128)))}]
        incr k
    }
    expr {$worst < 1e-3}
} -result 1

# The coarse attenuation of the ideal file is 512 / 552 fF, so 4 mV at the
# comparator moves the MSB edge up by 4.31 mV at the input.
test run-offset {a positive offset raises the MSB edge by offset over a_c} -body {
    set shift [expr {[lindex [model::edges $ideal -offset_mv 4] 127] - [lindex [model::edges $ideal] 127]}]
    near $shift [expr {4e-3 * 552 / 512.0}] 2e-5
} -result 1

test run-tone {the ideal model's tone record reaches the quantisation limit} -body {
    set value [model::sndr [model::tone $ideal -noise 0] 3989]
    expr {$value > 48.3 && $value < 49.3}
} -result 1

# Half of the top of section 4 of side P goes to ground instead of its
# bottom plate; the first fine step then joins too much of level A.
test run-fine-weight {a heavy top moves the fine edges} -body {
    set figures [model::linearity [model::edges [params_with {{self tp4} 32}]]]
    expr {[dict get $figures dnl_lsb] > 0.2}
} -result 1

# ----------------------------------------------------------------------------
# Coupling in the capacitance matrix
# ----------------------------------------------------------------------------

# Sections 4 and 5 hold level A from cycle 7 until section 4 joins the fine
# node in cycle 8. A coupling C between their tops then carries k = 16 C /
# (16 + C) fF of section 5 along, so the first fine decision weighs A by
# 16 + k against B by 16. The bound step B - A is 2 * 16 fF * 1.2 V / 276 fF
# differential, downward in intervals of bit 4 set (odd ones), and A moves
# by 512 / 552 of the input. With both sides coupled the mid edge of an odd
# interval lies where (16 + k) A = 16 * step.
proc mid_shift {coupling} {
    set k [expr {16.0 * $coupling / (16 + $coupling)}]
    set step [expr {2 * 16 * 1.2 / 276}]
    return [expr {$step * (16 / (32 + $k) - 0.5) * 552 / 512}]
}

set coupled_p {{self tp4} 18 {self tp5} 18 {couple tp4 tp5} 2}
set coupled_n {{self tn4} 18 {self tn5} 18 {couple tn4 tn5} 2}

test couple-tops {2 fF between two tops of each side move the mid edges by 3.95 mV} -body {
    set changes [dict merge $coupled_p $coupled_n]
    set shift [mid_shift 2.0]
    list [near [edge_shift 24 $changes] $shift 2e-5] [near [edge_shift 40 $changes] [expr {-$shift}] 2e-5] \
        [near $shift -3.947e-3 1e-6]
} -result {1 1 1}

# On one side only, node P - A_cm = -(16 B_d + (16 + k) A_d) / 2 / (60 + k)
# and node N - A_cm = (16 B_d + 16 A_d) / 2 / 60, where the buses of 28 fF
# were equalized to A_cm. Side N alone gives the same by symmetry.
proc one_side_shift {coupling} {
    set k [expr {16.0 * $coupling / (16 + $coupling)}]
    set step [expr {2 * 16 * 1.2 / 276}]
    set ratio [expr {(8 / 60.0 + 8 / (60 + $k)) / (16 / 60.0 + (16 + $k / 2) / (60 + $k))}]
    return [expr {$step * ($ratio - 0.5) * 552 / 512}]
}

test couple-tops-side-p {the same coupling on side P alone moves the mid edge by 2.0 mV} -body {
    set shift [one_side_shift 2.0]
    list [near [edge_shift 24 $coupled_p] $shift 2e-5] [near $shift -1.9985e-3 1e-6]
} -result {1 1}

test couple-tops-side-n {the same coupling on side N alone moves it alike} -body {
    near [edge_shift 24 $coupled_n] [one_side_shift 2.0] 2e-5
} -result 1

test couple-tops-reversed {a pair named in the other order reads the same} -body {
    set changes [dict merge [dict remove $coupled_p {couple tp4 tp5}] $coupled_n]
    set path [params_with $changes {{couple tp4 tp5}} {{couple tp5 tp4 2}}]
    near [expr {[lindex [model::edges $path] 23] - [lindex [model::edges $ideal] 23]}] [mid_shift 2.0] 2e-5
} -result 1

# Top 4 of one side couples by C to bottom plate 5, which falls from the
# sampled input 0.6 V + v / 2 to 0 V as sampling ends. The MSB decision
# then has side P at -(256 v + C (0.6 + v / 2)) / (552 + C) against side N
# at 256 v / 552, so the MSB edge moves down with side P and up with side N.
proc msb_shift {coupling} {
    return [expr {-0.6 * $coupling / (552 + $coupling)
                  / (256 / 552.0 + (256 + $coupling / 2) / (552 + $coupling))}]
}

test couple-bottom-side-p {4 fF from tp4 to bp5 lower the MSB edge by 4.65 mV} -body {
    set shift [edge_shift 128 {{self tp4} 20 {couple tp4 bp5} 4}]
    list [near $shift [msb_shift 4.0] 2e-6] [near [msb_shift 4.0] -4.6524e-3 1e-7]
} -result {1 1}

test couple-bottom-side-n {4 fF from tn4 to bn5 raise the MSB edge as much} -body {
    near [edge_shift 128 {{self tn4} 20 {couple tn4 bn5} 4}] [expr {-[msb_shift 4.0]}] 2e-6
} -result 1

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

test params-generated {the ideal file is the one its generator writes} -body {
    set path [model_ideal::write [file join $scratch regenerated.params]]
    set file [open $path]
    set regenerated [read $file]
    close $file
    set file [open $ideal]
    set committed [read $file]
    close $file
    expr {$regenerated eq $committed}
} -result 1

test params-missing {a missing parameter stops the run} -body {
    model::edges [params_with {} {crep_n}]
} -returnCodes error -match glob -result {*scalar parameter*missing*}

test params-unknown {an unknown parameter stops the run} -body {
    model::edges [params_with {crep_q 3}]
} -returnCodes error -match glob -result {*unknown parameter crep_q*}

test params-garbled {a value that is no number stops the run} -body {
    model::edges [params_with {crep_p 2O}]
} -returnCodes error -match glob -result {*no number for crep_p*}

test params-matrix-missing {a missing coupling stops the run} -body {
    model::edges [params_with {} {{couple tn15 bn15}}]
} -returnCodes error -match glob -result {*coupling missing: tn15 to bottom plate 31*}

test params-matrix-missing-pair {a missing coupling between two nodes stops the run} -body {
    model::edges [params_with {} {{couple tp3 y_n}}]
} -returnCodes error -match glob -result {*coupling missing: tp3 y_n*}

test params-self-missing {a missing self term stops the run} -body {
    model::edges [params_with {} {{self y_n}}]
} -returnCodes error -match glob -result {*self capacitance missing: y_n*}

test params-matrix-twice {a coupling given from both ends stops the run} -body {
    model::edges [params_with {} {} {{couple tp5 tp4 0}}]
} -returnCodes error -match glob -result {*coupling given twice: couple tp5 tp4 0*}

test params-self-twice {a self term given twice stops the run} -body {
    model::edges [params_with {} {} {{self tp3 32}}]
} -returnCodes error -match glob -result {*self capacitance given twice: tp3*}

test params-matrix-garbled {a coupling that is no number stops the run} -body {
    model::edges [params_with {{couple tp4 tp5} 2x}]
} -returnCodes error -match glob -result {*garbled couple line: couple tp4 tp5 2x*}

test params-matrix-short {a coupling line without its value stops the run} -body {
    model::edges [params_with {} {{couple x_p y_p}} {{couple x_p y_p}}]
} -returnCodes error -match glob -result {*garbled couple line*}

test params-matrix-long {a self line with a word too many stops the run} -body {
    model::edges [params_with {} {{self tp2}} {{self tp2 32 fF}}]
} -returnCodes error -match glob -result {*garbled self line*}

test params-matrix-node {an unknown node stops the run} -body {
    model::edges [params_with {} {} {{couple tp4 tq5 1}}]
} -returnCodes error -match glob -result {*unknown node in couple line*}

test params-matrix-leading-zero {a node number with a leading zero is unknown} -body {
    model::edges [params_with {} {{self tp4}} {{self tp04 16}}]
} -returnCodes error -match glob -result {*unknown node in self line*}

test params-matrix-negative {a negative coupling stops the run} -body {
    model::edges [params_with {{couple tp4 tp5} -1}]
} -returnCodes error -match glob -result {*negative coupling*}

test params-self-low {a self term below the sum of its couplings stops the run} -body {
    model::edges [params_with {{self tp4} 15.9}]
} -returnCodes error -match glob -result {*below the sum of its couplings: tp4*}

test params-write {every parameter must be given to write a file} -body {
    model::write_params [file join $scratch short.params] \
        [dict remove [model_ideal::parameters] {couple tn15 bn15}]
} -returnCodes error -match glob -result {*couple tn15 bn15 is missing}

test params-write-unknown {an unknown name is refused} -body {
    model::write_params [file join $scratch extra.params] \
        [dict merge [model_ideal::parameters] {gain 2}]
} -returnCodes error -match glob -result {unknown model parameter gain}

test params-round-trip {a written file converts as the typed-in one} -body {
    set path [model::write_params [file join $scratch again.params] [model_ideal::parameters] "written by a test"]
    model::convert $path [list [expr {100.5 * $lsb - 1.2}]] -noise 0
} -result 100

cleanupTests
