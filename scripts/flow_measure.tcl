# ============================================================================
# flow_measure.tcl  figures read from the stock flow's reports
# ============================================================================

namespace eval flow_measure {}

proc flow_measure::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc flow_measure::read_text {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

# The router's last count of violations, which must agree with the entries
# of its violation report.
proc flow_measure::route_violations {log_text report_text} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $log_text]
    if {[llength $counts] == 0} {
        error "route log holds no count of violations"
    }
    if {![regexp {Complete detail routing} $log_text]} {
        error "route log does not reach the end of detailed routing"
    }
    set count [lindex $counts end]
    set entries [regexp -all -line {^\s*violation type:} $report_text]
    if {$entries != $count} {
        error "route log counts $count violations, its report lists $entries"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

# Worst slack of one report_checks report, over every path group in it
proc flow_measure::worst_slack {report_text} {
    set worst ""
    set paths [regexp -all -line -inline {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $report_text]
    foreach {line value verdict} $paths {
        if {![is_number $value]} {
            error "slack '$value' is not a number"
        }
        if {($verdict eq "MET") != ($value >= 0)} {
            error "slack $value is marked $verdict"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    set starts [regexp -all -line {^Startpoint:} $report_text]
    if {$worst eq "" || $starts != [llength $paths] / 3} {
        error "report holds [llength $paths] slack lines for $starts paths"
    }
    return $worst
}

# Worst slack over several reports
proc flow_measure::worst_of {report_texts} {
    if {[llength $report_texts] == 0} {
        error "no timing report"
    }
    set worst ""
    foreach text $report_texts {
        set slack [worst_slack $text]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

# Total of a report_power table, in uW
proc flow_measure::power_uw {report_text} {
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $report_text \
              -> internal switching leakage total]} {
        error "power report holds no total line"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![is_number $value]} {
            error "power '$value' is not a number"
        }
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * abs($total)} {
        error "power total $total is not the sum of its parts"
    }
    return [expr {$total * 1e6}]
}
