# ============================================================================
# test_capacitance.tcl  tests of the fine-node capacitance probe
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set cases [file normalize [file join [file dirname [info script]] cases]]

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

cleanupTests
