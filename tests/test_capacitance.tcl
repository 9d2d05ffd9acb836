# ============================================================================
# test_capacitance.tcl  tests of the fine-node and bus probes
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set cases [file normalize [file join [file dirname [info script]] cases]]
source [file join [file dirname [info script]] deck_figures.tcl]

proc probe {deck} {
    global cases
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set value ""
    regexp -line {^c_fine_ff = ([-+0-9.eE]+)$} $output -> value
    return $value
}

test capacitance-known "a 25 fF capacitor reads 25 fF" -body {
    cd $cases
    set value [probe capacitance_known.sp]
    expr {abs($value - 25.0) < 0.25}
} -result 1

test capacitance-open "a probe without its node gives no figure" -body {
    cd $cases
    probe capacitance_open.sp
} -result ""

# ----------------------------------------------------------------------------
# bound-step balance
# ----------------------------------------------------------------------------

proc rounded {found names} {
    set result {}
    foreach name $names {
        if {[dict exists $found $name]} {
            lappend result $name [format %.2f [dict get $found $name]]
        } else {
            lappend result $name absent
        }
    }
    return $result
}

set balance_names {unit_ff c_x_ff c_y_ff c_coarse_ff bound_imbalance_ff}

test balance-heavy-y "bus Y 2 fF above half the coarse node" -body {
    rounded [deck_figures balance_known.sp] $balance_names
} -result {unit_ff 16.00 c_x_ff 40.00 c_y_ff 45.00 c_coarse_ff 86.00 bound_imbalance_ff 2.00}

test balance-light-y "bus Y 2 fF below, units taken from the reference" -body {
    rounded [deck_figures balance_light_y.sp] $balance_names
} -result {unit_ff 20.00 c_x_ff 40.00 c_y_ff 41.00 c_coarse_ff 86.00 bound_imbalance_ff 2.00}

test balance-no-y "a deck without bus Y gives no figure" -body {
    rounded [deck_figures balance_no_y.sp] $balance_names
} -result {unit_ff absent c_x_ff absent c_y_ff absent c_coarse_ff absent bound_imbalance_ff absent}

test balance-stray-y "a probe that misses the bus gives no figure" -body {
    rounded [deck_figures balance_stray_y.sp] $balance_names
} -result {unit_ff absent c_x_ff absent c_y_ff absent c_coarse_ff absent bound_imbalance_ff absent}

cleanupTests
