# ============================================================================
# trim.tcl  comparator offset after trim, and the sample's model DNL
# ============================================================================

source [file join [file dirname [info script]] .. scripts trim_search.tcl]
source [file join [file dirname [info script]] .. scripts sample_linearity.tcl]

set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

if {[catch {
    set figures [trim::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $library $env(SIGNOFF_DIR) \
        $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]
    set linearity [linearity::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $library \
        [file join $env(SIGNOFF_DIR) linearity] $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) \
        $env(SIGNOFF_VREF) [dict get $figures offset_signed_mv]]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

dict for {name value} [dict merge $figures $linearity] {
    puts "$name = $value"
}
