# ============================================================================
# test_flow_measure.tcl  tests of the flow figures and the control window
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts flow_measure.tcl]
source [file join $root scripts control_window.tcl]

set scratch [makeDirectory flow_measure_scratch]

proc case_text {name} {
    global cases
    flow_measure::read_text [file join $cases $name]
}

proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Two violations in the router's report format
set open_report "violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 3.4 ) - ( 10.6, 3.5 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7
\tbbox = ( 40.1, 22.0 ) - ( 40.2, 22.3 ) on Layer met2
"

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

test route-clean {the last count of the router is taken, not an earlier one} -body {
    flow_measure::route_violations [case_text flow_route.log] ""
} -result 0

test route-open {violations left after routing are counted} -body {
    set log [string map {"Number of violations = 0." "Number of violations = 2."} [case_text flow_route.log]]
    flow_measure::route_violations $log $open_report
} -result 2

test route-disagree {a count that its report does not list fails} -body {
    flow_measure::route_violations [case_text flow_route.log] $open_report
} -returnCodes error -match glob -result {route log counts 0 violations, its report lists 2}

test route-unfinished {a log that stops before the end of routing fails} -body {
    set log [string map {"Complete detail routing" "Start detail routing"} [case_text flow_route.log]]
    flow_measure::route_violations $log ""
} -returnCodes error -match glob -result {*does not reach the end*}

test route-garbled {a log without a count fails} -body {
    flow_measure::route_violations "Number of violations = many." ""
} -returnCodes error -match glob -result {*no count*}

test route-missing {a missing log fails} -body {
    flow_measure::read_text [file join $scratch none.log]
} -returnCodes error -match glob -result {no report*}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

test slack-setup {the worse of two path groups in a setup report} -body {
    flow_measure::worst_slack [case_text flow_slow_max.rpt]
} -result 0.1100

test slack-hold {the worse of two path groups in a hold report} -body {
    flow_measure::worst_slack [case_text flow_fast_min.rpt]
} -result 0.0702

test slack-violated {a violated path counts with its sign} -body {
    set text [string map {"0.1100   slack (MET)" "-0.2200   slack (VIOLATED)"} [case_text flow_slow_max.rpt]]
    flow_measure::worst_slack $text
} -result -0.2200

test slack-order {the worst of two corners in either order} -body {
    set slow [case_text flow_slow_max.rpt]
    set fast [case_text flow_fast_min.rpt]
    list [flow_measure::worst_of [list $slow $fast]] [flow_measure::worst_of [list $fast $slow]]
} -result {0.0702 0.0702}

test slack-verdict {a negative slack marked as met fails} -body {
    set text [string map {"0.1100   slack (MET)" "-0.1100   slack (MET)"} [case_text flow_slow_max.rpt]]
    flow_measure::worst_slack $text
} -returnCodes error -match glob -result {*marked MET}

test slack-lost {a path without its slack line fails} -body {
    set text [string map {"0.1100   slack (MET)" "0.1100"} [case_text flow_slow_max.rpt]]
    flow_measure::worst_slack $text
} -returnCodes error -match glob -result {report holds 3 slack lines for 2 paths}

test slack-garbled {a slack that is not a number fails} -body {
    set text [string map {"0.1100   slack (MET)" "0.11.00   slack (MET)"} [case_text flow_slow_max.rpt]]
    flow_measure::worst_slack $text
} -returnCodes error -match glob -result {*not a number}

test slack-empty {an empty report fails} -body {
    flow_measure::worst_slack ""
} -returnCodes error -match glob -result {report holds 0 slack lines*}

test slack-none {no report fails} -body {
    flow_measure::worst_of {}
} -returnCodes error -result {no timing report}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

test power-total {the total of the table, in uW} -body {
    format %.4f [flow_measure::power_uw [case_text flow_power.rpt]]
} -result 687.3387

test power-parts {a total that is not the sum of its parts fails} -body {
    set text [string map {"6.873387e-04 100.0%" "3.436694e-04 100.0%"} [case_text flow_power.rpt]]
    flow_measure::power_uw $text
} -returnCodes error -match glob -result {*not the sum of its parts}

test power-garbled {a report without a total line fails} -body {
    flow_measure::power_uw [string map {Total Sum} [case_text flow_power.rpt]]
} -returnCodes error -result {power report holds no total line}

# ----------------------------------------------------------------------------
# Control window
# ----------------------------------------------------------------------------

test window-project {the project's window reads as a minimum below a maximum} -body {
    set window [control_window::read [file join $root benches control_window.inc]]
    expr {[dict get $window min] > 0 && [dict get $window max] > [dict get $window min]}
} -result 1

test window-known {a known window} -body {
    set path [scratch_file known.inc "* window\n.param control_delay_min_ns = 0.40\n.param control_delay_max_ns = 1.90\n"]
    control_window::read $path
} -result {min 0.40 max 1.90}

test window-swapped {a maximum below the minimum fails} -body {
    set path [scratch_file swapped.inc ".param control_delay_min_ns = 1.90\n.param control_delay_max_ns = 0.40\n"]
    control_window::read $path
} -returnCodes error -match glob -result {*empty or negative window*}

test window-unit {a value with a unit suffix fails} -body {
    set path [scratch_file unit.inc ".param control_delay_min_ns = 0.4n\n.param control_delay_max_ns = 1.9\n"]
    control_window::read $path
} -returnCodes error -match glob -result {*not a number*}

test window-garbled {a line naming the window that does not parse fails} -body {
    set path [scratch_file garbled.inc ".param control_delay_min_ns 0.4\n.param control_delay_max_ns = 1.9\n"]
    control_window::read $path
} -returnCodes error -match glob -result {*not understood*}

test window-half {a file without the maximum fails} -body {
    set path [scratch_file half.inc ".param control_delay_min_ns = 0.4\n"]
    control_window::read $path
} -returnCodes error -match glob -result {*no max*}

test window-missing {a missing file fails} -body {
    control_window::read [file join $scratch none.inc]
} -returnCodes error -match glob -result {control window: no file*}

cleanupTests
