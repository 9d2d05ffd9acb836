# ============================================================================
# flow.tcl  stock OpenROAD flow on sar8_control, with its figures
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_measure.tcl]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

# The flow writes only below its work folder, never into the sources
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

set log [file join $work flow.log]
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=2 \
    SAR8_ROOT=$root \
    SAR8_SDC=[file join $root flow sar8_control.sdc]]

if {[catch {exec {*}$command > $log 2>@1}]} {
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    puts stderr "flow: the stock flow failed, last lines of $log:"
    puts stderr [join [lrange $lines end-20 end] \n]
    exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set reports [file join $work reports sky130hd sar8_control base]
set logs    [file join $work logs sky130hd sar8_control base]

if {[catch {
    set violations [flow_measure::route_violations \
        [flow_measure::read_text [file join $logs 5_2_route.log]] \
        [flow_measure::read_text [file join $reports 5_route_drc.rpt]]]

    foreach delay {max min} {
        set texts {}
        foreach corner {slow fast} {
            lappend texts [flow_measure::read_text [file join $reports 6_sar8_${corner}_${delay}.rpt]]
        }
        set slack($delay) [flow_measure::worst_of $texts]
    }

    set power [flow_measure::power_uw [flow_measure::read_text [file join $reports 6_sar8_power.rpt]]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts "route_violations = $violations"
puts "setup_slack_ns = $slack(max)"
puts "hold_slack_ns = $slack(min)"
puts "power_uw = [format %.1f $power]"
