# ============================================================================
# test_bench_measures.tcl  tests of the comparator, sampler and phase measures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] deck_figures.tcl]

# Expected figures that are absent or off, as name=value.
proc misses {found expected} {
    set wrong {}
    foreach {name value tolerance} $expected {
        if {![dict exists $found $name]} {
            lappend wrong $name=absent
        } elseif {abs([dict get $found $name] - $value) > $tolerance} {
            lappend wrong $name=[dict get $found $name]
        }
    }
    return $wrong
}

proc present {found names} {
    set shown {}
    foreach name $names {
        if {[dict exists $found $name]} {
            lappend shown $name=[dict get $found $name]
        }
    }
    return $shown
}

# ----------------------------------------------------------------------------
# comparator
# ----------------------------------------------------------------------------

set comparator_figures {wrong_decisions decision_ns decision_positive_ns decision_negative_ns}

test comparator-positive-worse "slow rise, slowest positive decision first" -body {
    misses [deck_figures comparator_rise_slow.sp] {
        wrong_decisions      0   0
        decision_positive_ns 1.2 0.02
        decision_negative_ns 0.7 0.02
        decision_ns          1.2 0.02
    }
} -result {}

test comparator-negative-worse "slow fall, slowest negative decision first" -body {
    misses [deck_figures comparator_fall_slow.sp] {
        wrong_decisions      0   0
        decision_positive_ns 0.7 0.02
        decision_negative_ns 1.2 0.02
        decision_ns          1.2 0.02
    }
} -result {}

test comparator-positive-late "slowest positive decision after a large input, last" -body {
    misses [deck_figures comparator_rise_late.sp] {
        wrong_decisions      0   0
        decision_positive_ns 1.2 0.02
        decision_negative_ns 0.5 0.02
        decision_ns          1.2 0.02
    }
} -result {}

test comparator-negative-late "slowest negative decision among repeated signs, last" -body {
    misses [deck_figures comparator_fall_late.sp] {
        wrong_decisions      0   0
        decision_positive_ns 0.5 0.02
        decision_negative_ns 1.2 0.02
        decision_ns          1.2 0.02
    }
} -result {}

test comparator-memory "a pull toward the last decision is counted" -body {
    present [deck_figures comparator_memory.sp] $comparator_figures
} -result {wrong_decisions=10}

test comparator-memory-against "a push away from the last decision fails the repeated signs" -body {
    present [deck_figures comparator_memory_against.sp] $comparator_figures
} -result {wrong_decisions=5}

test comparator-input-memory "0.5 % of the last input fails only after large inputs" -body {
    present [deck_figures comparator_input_memory.sp] $comparator_figures
} -result {wrong_decisions=2}

test comparator-inverted "swapped outputs are all wrong" -body {
    present [deck_figures comparator_inverted.sp] $comparator_figures
} -result {wrong_decisions=21}

test comparator-falling-edge "a decision on the falling edge gives no time" -body {
    present [deck_figures comparator_falling_edge.sp] $comparator_figures
} -result {wrong_decisions=12}

test comparator-stuck "an output that never switches gives no time" -body {
    present [deck_figures comparator_stuck.sp] $comparator_figures
} -result {wrong_decisions=10}

test comparator-unclocked "an output that moves before the clock gives no time" -body {
    present [deck_figures comparator_unclocked.sp] $comparator_figures
} -result {wrong_decisions=0}

test comparator-no-output "a deck without out gives no time" -body {
    present [deck_figures comparator_no_output.sp] $comparator_figures
} -result {wrong_decisions=21}

test comparator-no-clock "a deck without comp_clk gives no time" -body {
    present [deck_figures comparator_no_clock.sp] $comparator_figures
} -result {wrong_decisions=21}

test comparator-input-offset "inputs off the expected sequence give no figure" -body {
    present [deck_figures comparator_input_offset.sp] $comparator_figures
} -result {}

# ----------------------------------------------------------------------------
# sampler
# ----------------------------------------------------------------------------

test sampler-rising "largest time constant at the last level" -body {
    misses [deck_figures sampler_rising.sp] {
        tau_max_ns    2.0   0.02
        tau_spread_ns 1.0   0.02
        tau_weak_vin  1.195 0.001
    }
} -result {}

test sampler-falling "largest time constant at the first level" -body {
    misses [deck_figures sampler_falling.sp] {
        tau_max_ns    3.0   0.02
        tau_spread_ns 1.5   0.02
        tau_weak_vin  0.005 0.001
    }
} -result {}

test sampler-slow-check "a 2 ns check network gives no figure" -body {
    present [deck_figures sampler_slow_check.sp] {tau_max_ns tau_spread_ns tau_weak_vin}
} -result {}

test sampler-stuck "a plate that never moves gives no figure" -body {
    present [deck_figures sampler_stuck.sp] {tau_max_ns tau_spread_ns tau_weak_vin}
} -result {}

test sampler-inverted "a plate that falls on each step gives no figure" -body {
    present [deck_figures sampler_inverted.sp] {tau_max_ns tau_spread_ns tau_weak_vin}
} -result {}

test sampler-no-plate "a deck without plate7 gives no figure" -body {
    present [deck_figures sampler_no_plate.sp] {tau_max_ns tau_spread_ns tau_weak_vin}
} -result {}

# ----------------------------------------------------------------------------
# phase generator
# ----------------------------------------------------------------------------

set phase_figures {
    gap_vcm_samp_ns gap_samp_en_ns gap_en_sec_ns gap_sec_samp_ns gap_s_data_ns
    gap_sec_s_ns cycle2_nonoverlap_ns equalize_margin_ns gate_delay_ns
    last_edge_ns comp_clk_idle_v supply_uw
}

test phase-first "deciding edge first in each list" -body {
    misses [deck_figures phase_first.sp] {
        gap_vcm_samp_ns      0.20 0.005
        gap_samp_en_ns       0.30 0.005
        gap_en_sec_ns        0.25 0.005
        gap_sec_samp_ns      0.40 0.005
        gap_s_data_ns        0.35 0.005
        gap_sec_s_ns         0.45 0.005
        cycle2_nonoverlap_ns 0.50 0.005
        equalize_margin_ns   4.75 0.005
        gate_delay_ns        0.35 0.005
        last_edge_ns         1.35 0.005
        comp_clk_idle_v      0.30 0.005
        supply_uw            180  0.5
    }
} -result {}

test phase-last "deciding edge last in each list" -body {
    misses [deck_figures phase_last.sp] {
        gap_vcm_samp_ns      0.25 0.005
        gap_samp_en_ns       0.30 0.005
        gap_en_sec_ns        0.15 0.005
        gap_sec_samp_ns      0.35 0.005
        gap_s_data_ns        0.40 0.005
        gap_sec_s_ns         0.50 0.005
        cycle2_nonoverlap_ns 0.55 0.005
        equalize_margin_ns   4.25 0.005
        gate_delay_ns        0.50 0.005
        last_edge_ns         1.30 0.005
        comp_clk_idle_v      0.35 0.005
        supply_uw            180  0.5
    }
} -result {}

test phase-second "samp's gaps come from the second conversion" -body {
    misses [deck_figures phase_second.sp] {
        gap_vcm_samp_ns      0.20 0.005
        gap_samp_en_ns       0.40 0.005
        gap_en_sec_ns        0.25 0.005
        gap_sec_samp_ns      0.50 0.005
        cycle2_nonoverlap_ns 0.60 0.005
    }
} -result {}

test phase-overlap "overlap reads as a negative gap" -body {
    misses [deck_figures phase_overlap.sp] {
        gap_sec_samp_ns -0.35 0.005
        last_edge_ns     1.55 0.005
        supply_uw        360  0.5
    }
} -result {}

test phase-stuck "a gate that never switches gives no figure" -body {
    present [deck_figures phase_stuck.sp] $phase_figures
} -result {}

test phase-swapped "exchanged samp gates give no figure" -body {
    present [deck_figures phase_swapped.sp] $phase_figures
} -result {}

test phase-no-node "a deck without samp_gb gives no figure" -body {
    present [deck_figures phase_no_node.sp] $phase_figures
} -result {}

test phase-no-supply "a deck without vphase gives no power" -body {
    present [deck_figures phase_no_supply.sp] supply_uw
} -result {}

test figures-no-deck "a missing deck fails" -body {
    deck_figures no_such_deck.sp
} -returnCodes error -match glob -result "*did not simulate*"

cleanupTests
