# ============================================================================
# trim.tcl  comparator offset after trim at one corner
# ============================================================================

source [file join [file dirname [info script]] .. scripts trim_search.tcl]

set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

if {[catch {
    trim::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $library $env(SIGNOFF_DIR) \
        $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)
} figures]} {
    puts stderr "trim: $figures"
    exit 1
}

dict for {name value} $figures {
    puts "$name = $value"
}
