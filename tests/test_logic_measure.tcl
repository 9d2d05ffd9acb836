# ============================================================================
# test_logic_measure.tcl  tests of the logic bench figures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_measure.tcl]

set clean "469 conversions, 467 valid codes\n58167 passed, 0 failed\ntests/tb_control.sv:279: \$finish called\n"
set reset "reset samples = 166\nreset_unknowns = 0\n"

# ----------------------------------------------------------------------------
# Logic testbench
# ----------------------------------------------------------------------------

test failures-clean {a clean run counts no failure} -body {
    logic_measure::failures $clean
} -result 0

test failures-counted {failed checks are counted, not passed ones} -body {
    logic_measure::failures [string map {"58167 passed, 0 failed" "58160 passed, 7 failed"} $clean]
} -result 7

test failures-stopped {a model that stops on its parameters fails} -body {
    logic_measure::failures "ERROR: sar8_model: unknown parameter cx\n"
} -returnCodes error -result {testbench stopped: sar8_model: unknown parameter cx}

test failures-missing {a run without a summary line fails} -body {
    logic_measure::failures "469 conversions, 467 valid codes\n"
} -returnCodes error -result {no single summary line in the testbench output}

test failures-garbled {a garbled summary line fails} -body {
    logic_measure::failures [string map {"0 failed" "none failed"} $clean]
} -returnCodes error -result {no single summary line in the testbench output}

test failures-twice {two summary lines fail} -body {
    logic_measure::failures "$clean$clean"
} -returnCodes error -result {no single summary line in the testbench output}

test failures-empty {a run that checked nothing fails} -body {
    logic_measure::failures [string map {"58167 passed" "0 passed"} $clean]
} -returnCodes error -result {the testbench passed no check}

test failures-short {a run that read too few codes fails} -body {
    logic_measure::failures [string map {"467 valid codes" "12 valid codes"} $clean]
} -returnCodes error -result {the testbench read fewer codes than one for each code}

# ----------------------------------------------------------------------------
# Reset testbench
# ----------------------------------------------------------------------------

test reset-clean {a clean reset counts no unknown} -body {
    logic_measure::reset_unknowns $reset
} -result 0

test reset-counted {unknown bits are counted} -body {
    logic_measure::reset_unknowns [string map {"reset_unknowns = 0" "reset_unknowns = 256"} $reset]
} -result 256

test reset-unsampled {a run without samples fails} -body {
    logic_measure::reset_unknowns [string map {"samples = 166" "samples = 0"} $reset]
} -returnCodes error -result {the reset testbench took no samples}

test reset-missing {a run without its count fails} -body {
    logic_measure::reset_unknowns "reset samples = 166\n"
} -returnCodes error -result {no single count of unknown outputs in the reset testbench output}

test reset-garbled {a count that is not a number fails} -body {
    logic_measure::reset_unknowns [string map {"reset_unknowns = 0" "reset_unknowns = x"} $reset]
} -returnCodes error -result {no single count of unknown outputs in the reset testbench output}

cleanupTests
