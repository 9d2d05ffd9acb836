# ============================================================================
# test_model.tcl  model runs, linearity and SNDR on known cases
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_measure.tcl]
set ideal [file join $root tests cases model_ideal.params]
set lsb [expr {2.4 / 256}]
set scratch [makeDirectory model_cases]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) < $tolerance}]
}

# Parameters of the ideal file as a dict
proc ideal_parameters {} {
    global ideal
    set file [open $ideal]
    set parameters [dict create]
    foreach line [split [read $file] \n] {
        if {[llength $line] >= 2 && ![string match #* [lindex $line 0]]} {
            dict set parameters [lindex $line 0] [lindex $line 1]
        }
    }
    close $file
    return $parameters
}

proc params_with {changes {drop {}}} {
    set parameters [dict merge [ideal_parameters] $changes]
    global scratch
    set path [file join $scratch model_[clock clicks].params]
    set file [open $path w]
    dict for {name value} $parameters {
        if {$name ni $drop} {
            puts $file "$name $value"
        }
    }
    close $file
    return $path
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

# Half the fine weight is fixed capacitance on section 4 of side P; the
# first fine step then joins too little of level B.
test run-fine-weight {a heavy fine weight moves the fine edges} -body {
    set figures [model::linearity [model::edges [params_with {cf_p4 32}]]]
    expr {[dict get $figures dnl_lsb] > 0.2}
} -result 1

test params-missing {a missing parameter stops the run} -body {
    model::edges [params_with {} {crep_n}]
} -returnCodes error -match glob -result {*scalar parameter*missing*}

test params-unknown {an unknown parameter stops the run} -body {
    model::edges [params_with {crep_q 3}]
} -returnCodes error -match glob -result {*unknown parameter crep_q*}

test params-garbled {a value that is no number stops the run} -body {
    model::edges [params_with {cx_p 2O}]
} -returnCodes error -match glob -result {*no number for cx_p*}

test params-write {every parameter must be given to write a file} -body {
    model::write_params [file join $scratch short.params] \
        [dict remove [ideal_parameters] cf_n15]
} -returnCodes error -match glob -result {*cf_n15 is missing}

test params-write-unknown {an unknown name is refused} -body {
    model::write_params [file join $scratch extra.params] \
        [dict merge [ideal_parameters] {gain 2}]
} -returnCodes error -match glob -result {unknown model parameter gain}

test params-round-trip {a written file converts as the typed-in one} -body {
    set path [model::write_params [file join $scratch again.params] [ideal_parameters] "written by a test"]
    model::convert $path [list [expr {100.5 * $lsb - 1.2}]] -noise 0
} -result 100

cleanupTests
