# ============================================================================
# test_plots.tcl  curves of the datasheet plots on known runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts plot_measure.tcl]
set cases [file join $root tests cases plots]

# ----------------------------------------------------------------------------
# Known records
# ----------------------------------------------------------------------------

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) < $tolerance}]
}

proc record {amplitude bin {spur 0} {spur_bin 1000} {count 8192}} {
    set values {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {128 + $amplitude * sin(2 * $pi * $bin * $n / double($count) + 0.3)
                              + $spur * sin(2 * $pi * $spur_bin * $n / double($count))}]
    }
    return $values
}

proc level {bins bin} {
    return [lindex $bins [expr {$bin - 1}] 1]
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

test spectrum-tone {a -1 dBFS tone reads -1 dBFS in its own bin} -body {
    set bins [plots::spectrum [record [expr {128 * pow(10, -1 / 20.0)}] 3989] 128]
    list [llength $bins] [lindex $bins 0 0] [lindex $bins end 0] [near [level $bins 3989] -1.0 0.01]
} -result {4096 1 4096 1}

test spectrum-half {a tone of half full scale reads -6.02 dBFS} -body {
    near [level [plots::spectrum [record 64 3989] 128] 3989] -6.02 0.01
} -result 1

test spectrum-spur {a spur a hundredth of full scale reads -40 dBFS in its bin} -body {
    set bins [plots::spectrum [record 100 3989 1.28 1000] 128]
    list [near [level $bins 1000] -40.0 0.01] [expr {[level $bins 999] < -150}]
} -result {1 1}

# alternating codes put the whole variance into the Nyquist bin
test spectrum-nyquist {the Nyquist bin holds the variance of alternating codes} -body {
    set values {}
    for {set n 0} {$n < 64} {incr n} {
        lappend values [expr {$n % 2 ? 138 : 118}]
    }
    set bins [plots::spectrum $values 128]
    near [level $bins 32] [expr {10 * log10(100 / (128 * 128 / 2.0))}] 0.01
} -result 1

# the bins add up to the record's variance
test spectrum-variance {the power of all bins is the record's variance} -body {
    set values [record 50 300 10 7 256]
    set mean [expr {[tcl::mathop::+ {*}$values] / 256.0}]
    set variance 0.0
    foreach value $values {
        set variance [expr {$variance + ($value - $mean) ** 2 / 256.0}]
    }
    set total 0.0
    foreach item [plots::spectrum $values 128] {
        set total [expr {$total + 128 * 128 / 2.0 * 10 ** ([lindex $item 1] / 10.0)}]
    }
    near [expr {$total / $variance}] 1.0 1e-6
} -result 1

test spectrum-floor {a record without noise leaves bins at the floor} -body {
    set values {}
    for {set n 0} {$n < 64} {incr n} {
        lappend values 128
    }
    lsort -unique [lmap item [plots::spectrum $values 128 -150] {lindex $item 1}]
} -result -150

test spectrum-length {a record that is no power of two is refused} -body {
    plots::spectrum [lrange [record 64 3989] 0 999] 128
} -returnCodes error -match glob -result {record of 1000 points*}

test spectrum-empty {an empty record is refused} -body {
    plots::spectrum {} 128
} -returnCodes error -match glob -result {record of 0 points*}

test spectrum-garbled {a code that is no number is refused} -body {
    plots::spectrum [lreplace [record 64 3989] 7 7 x] 128
} -returnCodes error -match glob -result {code is not a number*}

test spectrum-scale {a full scale that is not positive is refused} -body {
    plots::spectrum [record 64 3989] -128
} -returnCodes error -match glob -result {full scale*}

# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

test figures-comparator {decision times of a comparator log} -body {
    plots::figures [plots::read_file [file join $cases comparator_run.log]] \
        {decision_positive_ns decision_negative_ns decision_ns}
} -result {decision_positive_ns 1.39551 decision_negative_ns 1.3247 decision_ns 1.39551}

test figures-missing {a figure that was not printed fails} -body {
    plots::figures "decision_ns = 1.2\nerror: a decision had the wrong sign" {decision_ns decision_positive_ns}
} -returnCodes error -result {figure decision_positive_ns was not printed}

test figures-twice {a figure printed twice fails} -body {
    plots::figures "decision_ns = 1.2\ndecision_ns = 1.4" decision_ns
} -returnCodes error -result {figure decision_ns printed twice}

test figures-garbled {a figure that is no number fails} -body {
    plots::figures "decision_ns = 1.2e" decision_ns
} -returnCodes error -match glob -result {figure decision_ns is not a number*}

test figures-nan {a figure printed as nan fails} -body {
    plots::figures "decision_ns = nan" decision_ns
} -returnCodes error -match glob -result {figure decision_ns is not a number*}

test figures-prefix {a longer name is not taken for the figure} -body {
    plots::figures "decision_ns_late = 9\ndecision_ns = 1.2" decision_ns
} -result {decision_ns 1.2}

test figures-no-file {a missing log fails} -body {
    plots::read_file [file join $cases no_such.log]
} -returnCodes error -match glob -result {no file *}

test figures-order {figures come in the order asked for} -body {
    plots::figures "b = 2\na = 1" {a b}
} -result {a 1 b 2}

# ----------------------------------------------------------------------------
# Largest of a set
# ----------------------------------------------------------------------------

test largest-last {the largest value is picked when it comes last} -body {
    plots::largest {{tt 1.4} {ss_hot 2.3}} 1
} -result {ss_hot 2.3}

test largest-first {the largest value is picked when it comes first} -body {
    plots::largest {{ss_hot 2.3} {tt 1.4}} 1
} -result {ss_hot 2.3}

test largest-negative {a negative value counts by its magnitude} -body {
    list [plots::largest {{1 -16.2} {2 11.2}} 1] [plots::largest {{1 11.2} {2 -16.2}} 1]
} -result {{1 -16.2} {2 -16.2}}

test largest-empty {no rows fail} -body {
    plots::largest {} 1
} -returnCodes error -result {no rows to pick from}

test largest-garbled {a field that is no number fails} -body {
    plots::largest {{tt 1.4} {ss_hot n/a}} 1
} -returnCodes error -match glob -result {field 1 of row * is not a number}

# ----------------------------------------------------------------------------
# Netlists of a run
# ----------------------------------------------------------------------------

test netlist-schematic {the kind of a row's netlist} -body {
    list [plots::netlist [file join $cases values.csv] trim_offset] \
        [plots::netlist [file join $cases values.csv] codes_typical]
} -result {schematic extracted}

test netlist-absent {a row that is not in the file fails} -body {
    plots::netlist [file join $cases values.csv] sndr
} -returnCodes error -match glob -result {no row sndr in *}

test netlist-mixed {a row judged on two kinds of netlist fails} -body {
    plots::netlist [file join $cases values.csv] mixed_kinds
} -returnCodes error -match glob -result {row mixed_kinds is judged on netlists of more than one kind*}

test netlist-header {a file without signoff's header fails} -body {
    plots::netlist [file join $cases comparator_run.log] trim_offset
} -returnCodes error -match glob -result {*does not start with signoff's header}

test netlists-line {the schematic cells of signoff's closing line} -body {
    plots::netlists_line [plots::read_file [file join $cases signoff_sim.log]]
} -result {Schematic of comparator, vcm_divider}

test netlists-line-missing {output without the closing line fails} -body {
    plots::netlists_line "row trim_offset, met on the schematic"
} -returnCodes error -match glob -result {signoff printed no line*}

# ----------------------------------------------------------------------------
# Offset of each sample
# ----------------------------------------------------------------------------

test offsets-signed {signed offsets before and after trim, in sample order} -body {
    plots::offsets [file join $cases trim_run]
} -result {{1 -4.672 0.891} {2 8.734 -1.359} {3 16.234 2.234}}

test offsets-gap {a missing sample fails} -body {
    plots::offsets [file join $cases trim_gap]
} -returnCodes error -match glob -result {sample 2 is missing in *}

test offsets-none {a folder without samples fails} -body {
    plots::offsets [file join $cases no_such_run]
} -returnCodes error -match glob -result {no sample folders in *}

test offsets-disagree {a trim log that disagrees with the printed offset fails} -body {
    plots::offsets [file join $cases trim_disagree]
} -returnCodes error -match glob -result {offset at code 16 * reads -4.67188 mV in the trim log and 5.672 mV as printed}

test offsets-garbled {a trim log without its end marker fails} -body {
    plots::offsets [file join $cases trim_garbled]
} -returnCodes error -result {result end is missing}

test offsets-no-log {a sample without its trim log fails} -body {
    plots::offsets [file join $cases trim_no_log]
} -returnCodes error -match glob -result {no file *trim.log}

cleanupTests
