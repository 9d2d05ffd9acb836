# ============================================================================
# final_report.tcl  worst paths of each corner and typical power
# ============================================================================

foreach corner {slow fast} {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -digits 4 \
            > [file join $::env(REPORTS_DIR) 6_sar8_${corner}_${delay}.rpt]
    }
}

report_power -scene typical -digits 6 > [file join $::env(REPORTS_DIR) 6_sar8_power.rpt]
