# ============================================================================
# sample_linearity.tcl  model DNL of one trimmed mismatch sample
# ============================================================================

source [file join [file dirname [info script]] block_runs.tcl]
source [file join [file dirname [info script]] model_measure.tcl]

namespace eval linearity {
    variable limit_lsb       0.5
    variable delay_ns        3.0
    variable clock_delay_ns  0.5
}

# ----------------------------------------------------------------------------
# Capacitance matrix with and without the sample's MIM draw
# ----------------------------------------------------------------------------

# The kit scales every MIM unit by 1 + mismatch_factor * MC_MM_SWITCH *
# AGAUSS(0, 1) * sw_mm_cmim / sqrt(W L), so the control block runs once
# with the sample's draw, then sets mismatch_factor to 0 and runs again on
# the reloaded circuit. The second pass prints NOMINAL in place of RESULT.
proc linearity::two_pass {deck} {
    set start [string first "\n.control\n" $deck]
    set stop [string first "\n.endc" $deck]
    if {$start < 0 || $stop < $start} {
        error "deck has no control block"
    }
    set body [string range $deck [expr {$start + 10}] [expr {$stop - 1}]]
    set nominal [string map {"RESULT " "NOMINAL "} $body]
    return [join [list [string range $deck 0 $start].control $body \
        "alterparam mismatch_factor = 0" "reset" $nominal \
        [string range $deck [expr {$stop + 1}] end]] \n]
}

# Lines of the second pass as RESULT lines, for blocks::parse
proc linearity::nominal_text {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^NOMINAL (.*)$} $line -> rest]} {
            lappend lines "RESULT $rest"
        }
    }
    return [join $lines \n]
}

# Capacitance matrix with the sample's draw and without mismatch, and the
# buses of the sample, from two decks run side by side.
proc linearity::decks {header netlist library folder vdd vref} {
    set netlist_text [blocks::read_file $netlist]
    lassign [ratio::expose $netlist_text [concat [ratio::top_nets] {y_p y_n}]] exposed ports
    set exposed_path [file join $folder split_array_exposed.spice]
    blocks::write_file $exposed_path $exposed

    set cells [kit::cells $library $blocks::kit_names]
    set matrix [blocks::start [two_pass [blocks::matrix_deck $header $exposed_path $ports $cells $vdd $vref]] \
        $folder matrix]
    set buses [blocks::start [blocks::array_deck $header $exposed_path $ports $cells $vdd $vref buses] \
        $folder buses]
    set text [blocks::finish $matrix $folder matrix]
    lassign [blocks::parse [blocks::finish $buses $folder buses]] bus_results

    set drawn [blocks::matrix_figures [lindex [blocks::parse $text] 0]]
    set nominal [blocks::matrix_figures [lindex [blocks::parse [nominal_text $text]] 0]]
    return [list $drawn $nominal $bus_results]
}

# ----------------------------------------------------------------------------
# Model parameters and figures
# ----------------------------------------------------------------------------

# Code edges are searched with held inputs and without noise, so the
# sampler's lag, the noise and the decision delay do not move them as long
# as a decision is registered in time. The delays are therefore the
# timing budget's values, and the lag and noise are zero.
proc linearity::parameters {matrix buses vcm vref temp offset_mv} {
    variable delay_ns
    variable clock_delay_ns
    set parameters [dict create vref $vref vcm $vcm temp $temp]
    set parameters [dict merge $parameters $matrix]
    foreach name {crep_p crep_n} {
        dict set parameters $name [dict get $buses $name]
    }
    dict set parameters offset_mv $offset_mv
    dict set parameters noise_uv 0
    dict set parameters delay_ns $delay_ns
    dict set parameters clock_delay_ns $clock_delay_ns
    dict set parameters sampler_points 2
    dict set parameters sampler_v_0 0
    dict set parameters sampler_tau_0 0
    dict set parameters sampler_v_1 $vref
    dict set parameters sampler_tau_1 0
    return $parameters
}

# DNL and missing codes without and with the MIM draw, and the pass flag
# of the draw: 1 when its DNL is within the limit and no code is missing.
proc linearity::figures {nominal drawn} {
    variable limit_lsb
    foreach set {nominal drawn} {
        foreach name {dnl_lsb missing_codes} {
            if {![dict exists [set $set] $name]} {
                error "no $name in the $set linearity"
            }
            if {![string is double -strict [dict get [set $set] $name]]} {
                error "$name of the $set linearity is not a number"
            }
        }
    }
    set dnl [dict get $drawn dnl_lsb]
    set missing [dict get $drawn missing_codes]
    set pass [expr {$dnl <= $limit_lsb && $missing == 0 ? 1 : 0}]
    return [dict create \
        sample_dnl_lsb            [format %.4f [dict get $nominal dnl_lsb]] \
        sample_missing_codes      [dict get $nominal missing_codes] \
        sample_dnl_mim_lsb        [format %.4f $dnl] \
        sample_missing_codes_mim  $missing \
        sample_pass_mim           $pass]
}

proc linearity::run {header netlist library folder vdd temp vref offset_mv} {
    set folder [file normalize $folder]
    file mkdir $folder
    lassign [decks [file normalize $header] [file normalize $netlist] $library $folder $vdd $vref] \
        drawn nominal bus_results
    set buses [blocks::bus_figures $bus_results [blocks::top_totals $nominal]]
    blocks::need $bus_results vcm_v
    set vcm [format %.4f [dict get $bus_results vcm_v]]

    set results {}
    foreach set {nominal drawn} {
        set path [file join $folder sample_$set.params]
        model::write_params $path [parameters [set $set] $buses $vcm $vref $temp $offset_mv]
        dict set results $set [model::linearity [model::edges $path]]
    }
    return [figures [dict get $results nominal] [dict get $results drawn]]
}
