# ============================================================================
# model_ideal.tcl  writes the ideal array's model parameter file
# ============================================================================

source [file join [file dirname [info script]] .. .. scripts model_measure.tcl]

namespace eval model_ideal {
    variable unit_ff 16
    variable path    [file join [file dirname [file normalize [info script]]] model_ideal.params]
    variable comment [join {
        "Written by tests/cases/model_ideal.tcl, do not edit."
        "Ideal array for the logic bench and the model tests: 16 fF units, each"
        "top coupled to its own bottom plate alone, buses X and Y of 20 and 8 fF"
        "with a 12 fF replica, no offset, noise or lag."
    } \n]
}

proc model_ideal::parameters {} {
    variable unit_ff
    set parameters [dict create vref 1.2 vcm 0.5 temp 27 crep_p 12 crep_n 12 \
        offset_mv 0 noise_uv 0 delay_ns 1.5 clock_delay_ns 0.5 \
        sampler_points 2 sampler_v_0 0 sampler_tau_0 0 sampler_v_1 1.2 sampler_tau_1 0]
    foreach name [model::matrix_names] {
        dict set parameters $name 0
    }
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            set weight [expr {$unit_ff * [lindex $model::sections $k]}]
            dict set parameters [list self t$side$k] $weight
            dict set parameters [list couple t$side$k b$side$k] $weight
        }
        dict set parameters [list self x_$side] 20
        dict set parameters [list self y_$side] 8
    }
    return $parameters
}

proc model_ideal::write {path} {
    variable comment
    return [model::write_params $path [parameters] $comment]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [model_ideal::write $model_ideal::path]
}
