# ============================================================================
# all.tcl  runs every tests/test_*.tcl file
# ============================================================================

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file test_*.tcl {*}$argv

set totals {0 0}

# Counts are read before runAllTests clears them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}

set status [runAllTests]
lassign $totals passed failed

# A file that stops early reports no failed test, so it counts as one
if {$status && $failed == 0} {
    puts "a test file did not run to its end"
    set failed 1
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
