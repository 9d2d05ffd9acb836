# ============================================================================
# test_ratio.tcl  section weights of stand-in split arrays
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ratio_measure.tcl]
set cases [file join $root tests cases]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc run_case {file} {
    global cases
    set folder [makeDirectory ratio_[clock clicks]]
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".temp 27"
    close $handle
    return [ratio::run $header [file join $cases $file] $folder 1.8]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) < $tolerance}]
}

# RESULT lines of a complete run with every weight at its nominal value
proc complete_log {} {
    set lines {}
    set units $ratio::units
    foreach net [ratio::top_nets] {
        lappend lines "RESULT fine $net [expr {18.0 * [lindex $units [string range $net 2 end]]}]"
    }
    lappend lines "RESULT couple tp0 sec_g3 0.01" "RESULT end fine"
    foreach net [ratio::bottom_nets] {
        lappend lines "RESULT coarse $net [expr {16.0 * [lindex $units [string range $net 2 end]]}]"
    }
    lappend lines "RESULT top p 576.0" "RESULT top n 576.0" "RESULT end coarse"
    return $lines
}

# ----------------------------------------------------------------------------
# Known answers on the stand-in arrays
# ----------------------------------------------------------------------------

test ratio-fine-heavy "tp2 0.3 % heavy in fine weight reads 0.3 %, over bn9 0.2 % coarse" -body {
    set f [run_case ratio_fine_heavy.spice]
    list [near [dict get $f section_error_pct] 0.3 0.01] \
        [near [dict get $f fine_error_pct] 0.3 0.01] \
        [near [dict get $f coarse_error_pct] 0.2 0.01] \
        [lrange [dict get $f worst_section] 0 1]
} -result {1 1 1 {tp2 fine}}

test ratio-coarse-heavy "bn9 0.3 % heavy in coarse weight reads 0.3 %, over tp2 0.2 % fine" -body {
    set f [run_case ratio_coarse_heavy.spice]
    list [near [dict get $f section_error_pct] 0.3 0.01] \
        [near [dict get $f fine_error_pct] 0.2 0.01] \
        [near [dict get $f coarse_error_pct] 0.3 0.01] \
        [lrange [dict get $f worst_section] 0 1]
} -result {1 1 1 {bn9 coarse}}

test ratio-units "the mean units are the 18 fF top node and the 16 fF capacitor" -body {
    set f [run_case ratio_fine_heavy.spice]
    list [near [dict get $f fine_unit_ff] 18.0 0.01] [near [dict get $f coarse_unit_ff] 16.0 0.01]
} -result {1 1}

test ratio-attenuation "the coarse-phase top node and attenuation of the side that attenuates most" -body {
    set f [run_case ratio_fine_heavy.spice]
    list [near [dict get $f coarse_top_ff] 576.14 0.01] [near [dict get $f coarse_attenuation] 0.8887 0.0001]
} -result {1 1}

test ratio-attenuation-order "the side that attenuates most is picked, in either order" -body {
    set results [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set results [list coarse b$side$k] [expr {16.0 * [lindex $ratio::units $k]}]
        }
    }
    set a [dict replace $results {top p} 600.0 {top n} 640.0]
    set b [dict replace $results {top p} 640.0 {top n} 600.0]
    list [ratio::attenuation $a] [ratio::attenuation $b]
} -result {{n 640.0 0.8} {p 640.0 0.8}}

test ratio-coupling "the worst coupling to another section's line, in either order" -body {
    set a [run_case ratio_fine_heavy.spice]
    set b [run_case ratio_coarse_heavy.spice]
    list [near [dict get $a coupling_max_af] 30 0.5] [dict get $a worst_coupling] \
        [near [dict get $b coupling_max_af] 30 0.5] [dict get $b worst_coupling] \
        [dict get $a own_gate_max_af]
} -result {1 {tp5 to sec_g6} 1 {tn3 to bp1} 0.00}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test ratio-missing-net "a top net missing from the array is an error" -body {
    list [catch {run_case ratio_missing_net.spice} message] [string match "*tn7*" $message]
} -result {1 1}

test ratio-no-array "a netlist without the array is an error" -body {
    catch {ratio::expose ".subckt other a b\n.ends\n" {tp0}} message
} -result 1

test ratio-complete "a complete log parses" -body {
    dict size [ratio::parse [join [complete_log] \n]]
} -result 67

test ratio-garbled "a garbled value fails" -body {
    set lines [complete_log]
    lset lines 3 "RESULT fine tp3 3.6e-14x"
    catch {ratio::parse [join $lines \n]}
} -result 1

test ratio-unknown-line "a line of unknown kind fails" -body {
    set lines [complete_log]
    lappend lines "RESULT weight tp0 1"
    catch {ratio::parse [join $lines \n]}
} -result 1

test ratio-repeated "a weight given twice fails" -body {
    set lines [complete_log]
    lappend lines [lindex $lines 0]
    catch {ratio::parse [join $lines \n]}
} -result 1

test ratio-unfinished "a run that did not reach its end fails" -body {
    catch {ratio::parse [join [lrange [complete_log] 0 end-1] \n]}
} -result 1

test ratio-missing-weight "a missing weight fails" -body {
    catch {ratio::parse [join [lreplace [complete_log] 5 5] \n]}
} -result 1

test ratio-missing-top "a missing coarse-phase top node fails" -body {
    set lines [complete_log]
    catch {ratio::parse [join [lsearch -all -inline -not $lines "RESULT top n *"] \n]}
} -result 1

test ratio-ngspice-error "an ngspice error fails" -body {
    set lines [complete_log]
    lappend lines "Error: no such vector i(vtp0)"
    catch {ratio::parse [join $lines \n]}
} -result 1

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test ratio-worst-order "the worst error is the largest magnitude, in either order" -body {
    list [ratio::worst {a 0.2 b -0.3 c 0.1}] [ratio::worst {b -0.3 a 0.2 c 0.1}] \
        [ratio::worst {c 0.1 a 0.3 b -0.2}]
} -result {{b -0.3} {b -0.3} {a 0.3}}

test ratio-sign "a negative weight, as from a swapped current, fails" -body {
    set weights [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set weights [list $side $k] [expr {16.0 * [lindex $ratio::units $k]}]
        }
    }
    dict set weights {p 3} -32.0
    catch {ratio::errors $weights}
} -result 1

test ratio-mean "errors are taken against the mean unit of 64 units" -body {
    set weights [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set weights [list $side $k] [expr {16.0 * [lindex $ratio::units $k]}]
        }
    }
    dict set weights {n 0} [expr {64.0 + 6.4}]
    lassign [ratio::errors $weights] mean errors
    list [near $mean [expr {16.0 + 6.4 / 64}] 1e-9] \
        [near [dict get $errors {n 0}] [expr {100 * (70.4 / (4 * (16.0 + 0.1)) - 1)}] 1e-9] \
        [near [dict get $errors {p 4}] [expr {100 * (16.0 / 16.1 - 1)}] 1e-9]
} -result {1 1 1}

cleanupTests
