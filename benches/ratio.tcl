# ============================================================================
# ratio.tcl  coarse and fine section weights of the split array
# ============================================================================

source [file join [file dirname [info script]] .. scripts ratio_measure.tcl]

if {[catch {
    ratio::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)
} figures]} {
    puts stderr "ratio: $figures"
    exit 1
}

dict for {name value} $figures {
    if {[string is double -strict $value]} {
        puts "$name = $value"
    } else {
        puts "$name: $value"
    }
}
