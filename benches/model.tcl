# ============================================================================
# model.tcl  block runs, then the real-number model
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts block_runs.tcl]
source [file join $root scripts model_measure.tcl]

# the trim row's limit, applied with either sign
set offset_limit_mv 4

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

if {[catch {

    # block runs with the comparator trimmed by the trim procedure
    lassign [blocks::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $library \
        [file join $env(SIGNOFF_DIR) blocks] $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) \
        $env(SIGNOFF_VREF) search] parameters block_figures
    set params [model::write_params [file join $env(SIGNOFF_DIR) sar8_model.params] $parameters \
        "block runs at $env(SIGNOFF_CORNER), comparator trimmed"]

    # tone, then code edges without noise at the trimmed offset and at the limit
    set sndr [model::sndr [model::tone $params] $model::periods]
    set linearity [model::linearity [model::edges $params]]
    set plus [model::linearity [model::edges $params -offset_mv $offset_limit_mv]]
    set minus [model::linearity [model::edges $params -offset_mv -$offset_limit_mv]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts "sndr_db = [format %.3f $sndr]"
puts "dnl_lsb = [format %.4f [dict get $linearity dnl_lsb]]"
puts "missing_codes = [dict get $linearity missing_codes]"
puts "inl_lsb = [format %.4f [dict get $linearity inl_lsb]]"
puts "dnl_offset_plus4_lsb = [format %.4f [dict get $plus dnl_lsb]]"
puts "dnl_offset_minus4_lsb = [format %.4f [dict get $minus dnl_lsb]]"
puts "missing_codes_offset_plus4 = [dict get $plus missing_codes]"
puts "missing_codes_offset_minus4 = [dict get $minus missing_codes]"
puts "comparator noise: [dict get $parameters noise_uv] uV rms at the input, an estimate from .noise\
    over an integration time of [dict get $block_figures integration_ns] ns"
dict for {name value} $block_figures {
    if {[string is double -strict $value]} {
        puts "$name = $value"
    } else {
        puts "$name: $value"
    }
}

# the capacitance matrix stays in the parameter file
dict for {name value} $parameters {
    if {[llength $name] == 1} {
        puts "$name = $value"
    }
}
