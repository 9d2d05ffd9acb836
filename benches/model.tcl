# ============================================================================
# model.tcl  block runs, then the real-number model
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts block_runs.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

if {[catch {
    lassign [blocks::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $library \
        [file join $env(SIGNOFF_DIR) blocks] $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) \
        $env(SIGNOFF_VREF) search] parameters block_figures
    set params [file join $env(SIGNOFF_DIR) sar8_model.params]
    blocks::write_params $params $parameters
} message]} {
    puts stderr "model: $message"
    exit 1
}

dict for {name value} $block_figures {
    puts "$name = $value"
}
dict for {name value} $parameters {
    puts "$name = $value"
}
