# ============================================================================
# test_blocks.tcl  figures of the block runs from simulator output
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts block_runs.tcl]
source [file join $root scripts model_measure.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc result_text {results {spectrum {}}} {
    set lines {"Circuit: * block runs"}
    dict for {name value} $results {
        lappend lines "RESULT $name $value"
    }
    foreach point $spectrum {
        lappend lines "SPECTRUM [join $point]"
    }
    return [join $lines \n]
}

# Fine weights of 18 fF a unit, so SCA1 and SCA2 of a side each sum to 288 fF
proc fine_weights {} {
    set weights [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set weights cf_$side$k [expr {18.0 * [lindex $blocks::units $k]}]
        }
    }
    return $weights
}

# Bus totals of a known array: cx 22, cy 18, crep 8 on P and 21, 17, 9 on N
proc bus_results {} {
    return [dict create \
        fine_p 40.0 open_x_p 22.0 open_y_p 18.0 replica_y_p 26.0 bound_x_p 300.0 bound_y_p 310.0 \
        fine_n 38.0 open_x_n 21.0 open_y_n 17.0 replica_y_n 26.0 bound_x_n 299.0 bound_y_n 309.0]
}

# Transfer of a single pole of tau_ns at the deck's frequency
proc pole {tau_ns} {
    set x [expr {2 * acos(-1) * $blocks::frequency * $tau_ns * 1e-9}]
    return [list [expr {1.0 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]]
}

proc sampler_results {taus {check 1.0}} {
    set results [dict create]
    set index 0
    foreach level $blocks::sampler_levels tau $taus {
        lassign [pole $tau] re im
        lassign [pole $check] check_re check_im
        dict set results sampler_v_$index $level
        dict set results sampler_re_$index $re
        dict set results sampler_im_$index $im
        dict set results check_re_$index $check_re
        dict set results check_im_$index $check_im
        incr index
    }
    return $results
}

# Edges of three decisions, the first one not judged. Times in ns.
proc timing_results {delays {clocks {0.05 0.05 0.05}} {expected {1 0 1}} {ends {1.8 0 1.8}}} {
    set results [dict create supply 0.9]
    for {set k 0} {$k < 3} {incr k} {
        set fall [expr {6.2 + 10.4 * $k}]
        set rise [expr {$fall + [lindex $clocks $k]}]
        dict set results clock_fall_$k [expr {$fall * 1e-9}]
        dict set results comparator_rise_$k [expr {$rise * 1e-9}]
        dict set results integrated_$k [expr {($rise + 0.7) * 1e-9}]
        dict set results out_cross_$k [expr {($rise + [lindex $delays $k]) * 1e-9}]
        dict set results out_end_$k [lindex $ends $k]
        dict set results expected_$k [lindex $expected $k]
    }
    return $results
}

proc white {density} {
    set spectrum {}
    foreach frequency {1e4 1e5 1e6 1e7 1e8 1e9 1e10 1e11} {
        lappend spectrum [list $frequency $density]
    }
    return $spectrum
}

# ----------------------------------------------------------------------------
# Reading a log
# ----------------------------------------------------------------------------

test parse-results {results and spectrum points are read} -body {
    lassign [blocks::parse [result_text {a 1.5 end 1} {{1e4 2e-8} {1e5 1e-8}}]] results spectrum
    list [dict get $results a] $spectrum
} -result {1.5 {{1e4 2e-8} {1e5 1e-8}}}

test parse-no-end {a log without its end marker fails} -body {
    blocks::parse [result_text {a 1.5}]
} -returnCodes error -result {the run did not reach its end}

test parse-garbled {a value that is not a number fails} -body {
    blocks::parse [result_text {a 1.5e end 1}]
} -returnCodes error -match glob -result {result a is not a number*}

test parse-twice {a result given twice fails} -body {
    blocks::parse "[result_text {a 1.5 end 1}]\nRESULT a 2"
} -returnCodes error -result {result a given twice}

test parse-error-line {an ngspice error fails} -body {
    blocks::parse "[result_text {a 1.5 end 1}]\nError: measure  out_end  find(AT) : out of interval"
} -returnCodes error -match glob -result {ngspice reported*}

test parse-spectrum-garbled {a spectrum line without its value fails} -body {
    blocks::parse "[result_text {end 1}]\nSPECTRUM 1e4"
} -returnCodes error -match glob -result {garbled line*}

# ----------------------------------------------------------------------------
# Array weights
# ----------------------------------------------------------------------------

test weights-from-nets {coarse weight from the bottom plate, fine from the top node} -body {
    set results [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set results [list coarse b$side$k] [expr {100 + $k}]
            dict set results [list fine t$side$k] [expr {200 + $k}]
        }
    }
    dict set results [list coarse bn3] 7
    set weights [blocks::weights $results]
    list [dict get $weights cc_p3] [dict get $weights cf_p3] [dict get $weights cc_n3] [dict get $weights cf_n15]
} -result {103 203 7 215}

# ----------------------------------------------------------------------------
# Capacitance matrix
# ----------------------------------------------------------------------------

# Results of a matrix deck whose only couplings are tp4 to tp5 (2 fF), tp1
# to tn2 (6.5 fF) and tn6 to bp9 (0.3 fF), each floating node 30 fF in all
proc matrix_results {} {
    set results [dict create]
    set others [concat [blocks::floating_nets] [ratio::bottom_nets]]
    foreach net [blocks::floating_nets] {
        dict set results self_$net 30.0
        foreach other $others {
            if {$other ne $net} {
                dict set results couple_${net}_$other 0.0
            }
        }
    }
    foreach {net other value} {tp4 tp5 2.0 tp5 tp4 2.0 tp1 tn2 6.5 tn2 tp1 6.5 tn6 bp9 0.3} {
        dict set results couple_${net}_$other $value
    }
    return $results
}

test matrix-known {self terms and couplings under the model's names} -body {
    set matrix [blocks::matrix_figures [matrix_results]]
    list [dict size $matrix] [dict get $matrix "self y_n"] [dict get $matrix "couple tp4 tp5"] \
        [dict get $matrix "couple tp1 tn2"] [dict get $matrix "couple tn6 bp9"] [dict get $matrix "couple tp6 bp9"]
} -result {1818 30.0000 2.0000 6.5000 0.3000 0.0000}

test matrix-names {the matrix holds exactly the matrix names of the model's file} -body {
    set names [dict keys [blocks::matrix_figures [matrix_results]]]
    expr {[lsort $names] eq [lsort [model::matrix_names]]}
} -result 1

test matrix-mean {two close readings of one coupling give their mean} -body {
    set results [dict replace [matrix_results] couple_tp5_tp4 2.01]
    dict get [blocks::matrix_figures $results] "couple tp4 tp5"
} -result 2.0050

test matrix-disagree {readings 5 % apart fail} -body {
    blocks::matrix_figures [dict replace [matrix_results] couple_tp5_tp4 2.1]
} -returnCodes error -result {coupling of tp4 and tp5 reads 2.0 fF from tp4 and 2.1 fF from tp5}

test matrix-disagree-other-end {the larger reading from the first end fails alike} -body {
    blocks::matrix_figures [dict replace [matrix_results] couple_tp4_tp5 2.1]
} -returnCodes error -result {coupling of tp4 and tp5 reads 2.1 fF from tp4 and 2.0 fF from tp5}

test matrix-missing-end {a coupling read from one end only fails} -body {
    blocks::matrix_figures [dict remove [matrix_results] couple_tn2_tp1]
} -returnCodes error -result {result couple_tn2_tp1 is missing}

test matrix-missing-self {a missing self term fails} -body {
    blocks::matrix_figures [dict remove [matrix_results] self_x_n]
} -returnCodes error -result {result self_x_n is missing}

test matrix-missing-bottom {a missing coupling to a bottom plate fails} -body {
    blocks::matrix_figures [dict remove [matrix_results] couple_tn6_bp9]
} -returnCodes error -result {result couple_tn6_bp9 is missing}

test matrix-self-zero {a self term that is not positive fails} -body {
    blocks::matrix_figures [dict replace [matrix_results] self_tp7 0.0]
} -returnCodes error -match glob -result {self capacitance of tp7 is not positive*}

test matrix-negative {a coupling below zero beyond the tolerance fails} -body {
    blocks::matrix_figures [dict replace [matrix_results] couple_tn6_bp9 -0.3]
} -returnCodes error -result {coupling of tn6 and bp9 is negative: -0.3 fF}

test matrix-negative-small {a coupling below zero within the tolerance reads zero} -body {
    dict get [blocks::matrix_figures [dict replace [matrix_results] couple_tn6_bp9 -0.004]] "couple tn6 bp9"
} -result 0.0000

test matrix-totals {the self terms of the tops as fine totals} -body {
    set totals [blocks::top_totals [blocks::matrix_figures [dict replace [matrix_results] self_tn9 41.5]]]
    list [dict size $totals] [dict get $totals cf_n9] [dict get $totals cf_p0]
} -result {32 41.5000 30.0000}

test matrix-summary {largest coupling and largest difference between the sides} -body {
    set results [dict replace [matrix_results] couple_tn4_tn5 1.25 couple_tn5_tn4 1.25]
    blocks::matrix_summary [blocks::matrix_figures $results]
} -result {top_coupling_max_ff 6.500 top_coupling_max_pair tp1-tn2 top_coupling_unequal_ff 0.750 top_coupling_unequal_pair tp4-tp5}

test matrix-summary-other-order {the larger value found last is taken too} -body {
    set results [dict replace [matrix_results] couple_tp14_tp15 7.0 couple_tp15_tp14 7.0 \
        couple_tn4_tn5 1.25 couple_tn5_tn4 1.25 couple_tn14_tn15 8.0 couple_tn15_tn14 8.0]
    blocks::matrix_summary [blocks::matrix_figures $results]
} -result {top_coupling_max_ff 8.000 top_coupling_max_pair tn14-tn15 top_coupling_unequal_ff -1.000 top_coupling_unequal_pair tp14-tp15}

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

test buses-known {fixed capacitance of each bus} -body {
    set figures [blocks::bus_figures [bus_results] [fine_weights]]
    lmap name {cx_p cy_p crep_p cx_n cy_n crep_n} {dict get $figures $name}
} -result {22.000 18.000 8.000 21.000 17.000 9.000}

test buses-shortfall {bound totals below the fixed parts plus the fine weights} -body {
    set figures [blocks::bus_figures [bus_results] [fine_weights]]
    list [dict get $figures bound_x_p_shortfall_ff] [dict get $figures bound_y_n_shortfall_ff]
} -result {10.000 5.000}

test buses-swapped {X and Y swapped give swapped figures} -body {
    set results [dict replace [bus_results] open_x_p 18.0 open_y_p 22.0 replica_y_p 30.0]
    set figures [blocks::bus_figures $results [fine_weights]]
    lmap name {cx_p cy_p crep_p} {dict get $figures $name}
} -result {18.000 22.000 8.000}

test buses-missing {a missing bus total fails} -body {
    blocks::bus_figures [dict remove [bus_results] replica_y_n] [fine_weights]
} -returnCodes error -result {result replica_y_n is missing}

test buses-missing-weight {a missing fine weight fails} -body {
    blocks::bus_figures [bus_results] [dict remove [fine_weights] cf_n9]
} -returnCodes error -result {no fine weight cf_n9}

test buses-negative {a replica reading below the bus fails} -body {
    blocks::bus_figures [dict replace [bus_results] replica_y_p 17.0] [fine_weights]
} -returnCodes error -match glob -result {bus capacitance crep of side p is not positive*}

test buses-fine-check {a fine total far from cx + cy fails} -body {
    blocks::bus_figures [dict replace [bus_results] fine_n 80.0] [fine_weights]
} -returnCodes error -match glob -result {side n: fine total*}

# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------

test sampler-known {a single pole reads its time constant} -body {
    set figures [blocks::sampler_figures [sampler_results {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9}]]
    list [dict get $figures sampler_points] [dict get $figures sampler_v_3] \
        [near [dict get $figures sampler_tau_0] 0.5 0.0005] [near [dict get $figures sampler_tau_8] 0.9 0.0005]
} -result {9 0.45 1 1}

test sampler-check-off {a check network reading 2 ns fails} -body {
    blocks::sampler_figures [sampler_results {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9} 2.0]
} -returnCodes error -match glob -result {the 1.0 ns check network reads*}

test sampler-negative {a plate ahead of its source fails} -body {
    blocks::sampler_figures [sampler_results {0.5 0.55 0.6 -0.65 0.7 0.75 0.8 0.85 0.9}]
} -returnCodes error -match glob -result {sampler time constant at 0.45 V is not positive*}

test sampler-order {levels that do not rise fail} -body {
    set results [dict replace [sampler_results {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9}] sampler_v_4 0.3]
    blocks::sampler_figures $results
} -returnCodes error -result {sampler levels do not rise at point 4}

test sampler-missing {a missing point fails} -body {
    blocks::sampler_figures [dict remove [sampler_results {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9}] sampler_im_6]
} -returnCodes error -result {result sampler_im_6 is missing}

# ----------------------------------------------------------------------------
# Comparator timing
# ----------------------------------------------------------------------------

test timing-inputs {inputs alternate about a negative offset} -body {
    blocks::timing_inputs -2.0
} -result {-1.0 -3.0 -1.0}

test timing-known {delays from the comparator clock edge, the first decision left out} -body {
    blocks::timing_figures [timing_results {3.0 1.2 0.9} {0.5 0.05 0.08}]
} -result {delay_ns 1.2000 clock_delay_ns 0.0800 integration_ns 0.7000}

test timing-other-order {the same worst with the slower decision last} -body {
    blocks::timing_figures [timing_results {3.0 0.9 1.2} {0.5 0.08 0.05}]
} -result {delay_ns 1.2000 clock_delay_ns 0.0800 integration_ns 0.7000}

test timing-wrong-sign {a decision of the wrong sign fails} -body {
    blocks::timing_figures [timing_results {3.0 1.2 0.9} {0.05 0.05 0.05} {1 0 1} {1.8 1.8 1.8}]
} -returnCodes error -result {decision 1 has the wrong sign}

test timing-no-edge {an output edge that was not found fails} -body {
    blocks::timing_figures [dict replace [timing_results {3.0 1.2 0.9}] out_cross_2 -1]
} -returnCodes error -result {decision 2 has no output edge}

test timing-no-clock {a comparator clock edge that was not found fails} -body {
    blocks::timing_figures [dict replace [timing_results {3.0 1.2 0.9}] comparator_rise_1 -1]
} -returnCodes error -match glob -result {comparator clock edge 1 not found*}

test timing-missing {a missing result fails} -body {
    blocks::timing_figures [dict remove [timing_results {3.0 1.2 0.9}] integrated_2]
} -returnCodes error -result {result integrated_2 is missing}

# ----------------------------------------------------------------------------
# Comparator noise
# ----------------------------------------------------------------------------

test noise-white {10 nV/rtHz over 1 ns reads 10 nV * sqrt(1 / 2 ns)} -body {
    near [blocks::noise_uv [white 10e-9] 1.0] 223.6 2.0
} -result 1

test noise-integer-frequencies {frequencies written as integers read alike} -body {
    set spectrum {{10000 20e-9} {100000 10e-9} {125893 10e-9} {1000000000 10e-9} {100000000000 10e-9}}
    set decimal {{1e4 20e-9} {1e5 10e-9} {1.25893e5 10e-9} {1e9 10e-9} {1e11 10e-9}}
    expr {abs([blocks::noise_uv $spectrum 1.0] - [blocks::noise_uv $decimal 1.0]) < 1e-6}
} -result 1

test noise-shorter {half the integration time reads sqrt(2) more} -body {
    near [blocks::noise_uv [white 10e-9] 0.5] 316.2 3.0
} -result 1

test noise-flicker {a density rising toward low frequencies reads more than its floor} -body {
    set spectrum {{1e4 1e-6} {1e5 3.2e-7} {1e6 1e-7} {1e7 3.2e-8} {1e8 1e-8} {1e9 1e-8} {1e11 1e-8}}
    expr {[blocks::noise_uv $spectrum 1.0] > 240}
} -result 1

test noise-empty {an empty spectrum fails} -body {
    blocks::noise_uv {} 1.0
} -returnCodes error -match glob -result {the noise spectrum has fewer*}

test noise-order {frequencies out of order fail} -body {
    blocks::noise_uv {{1e5 1e-8} {1e4 1e-8}} 1.0
} -returnCodes error -match glob -result {noise spectrum point*}

test noise-time {an integration time that is not positive fails} -body {
    blocks::noise_uv [white 10e-9] 0
} -returnCodes error -match glob -result {integration time is not positive*}

# ----------------------------------------------------------------------------
# Timing and noise deck on stand-ins of known timing
# ----------------------------------------------------------------------------

# start-up file as signoff writes it
set startup [makeDirectory blocks_startup]
set handle [open [file join $startup .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle

# The timing deck on tests/cases/blocks_stand_in.spice, whose comparator
# has no offset. Returns the figures and the spectrum.
proc stand_in_run {offset_mv} {
    global root startup
    set folder [makeDirectory blocks_[clock clicks]]
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".temp 27\n.param vdd=1.8 vref=1.2"
    close $handle
    set netlist [file join $root tests cases blocks_stand_in.spice]
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : {}}]
    set ::env(SPICE_USERINIT_DIR) $startup
    set failed [catch {
        set pipe [blocks::start [blocks::timing_deck $header $netlist {} 1.8 16 $offset_mv] $folder timing]
        lassign [blocks::parse [blocks::finish $pipe $folder timing]] results spectrum
    } message]
    set ::env(SPICE_USERINIT_DIR) $saved
    if {$failed} {
        error $message
    }
    return [list [blocks::timing_figures $results] $spectrum]
}

test deck-timing-known {0.693 ns decision, 69.3 ps clock and 0.4 ns integration read back} -body {
    lassign [stand_in_run 0.0] figures
    list [near [dict get $figures delay_ns] 0.693 0.01] [near [dict get $figures clock_delay_ns] 0.0693 0.003] \
        [near [dict get $figures integration_ns] 0.4 0.012]
} -result {1 1 1}

test deck-noise-known {1.82 nV/rtHz read back, 64.4 uV over 0.4 ns} -body {
    lassign [stand_in_run 0.0] figures spectrum
    list [llength $spectrum] [near [lindex $spectrum 0 1] 1.821e-9 0.01e-9] \
        [near [blocks::noise_uv $spectrum 0.4] 64.4 0.5]
} -result {71 1 1}

test deck-offset-sign {inputs about a wrong offset give a wrong decision, which fails} -body {
    stand_in_run 5.0
} -returnCodes error -match regexp -result {wrong sign|ngspice reported.*measure}

# ----------------------------------------------------------------------------
# Matrix deck on a stand-in array of known capacitance
# ----------------------------------------------------------------------------

# tests/cases/matrix_stand_in.spice with the comparator and kit stand-ins
# of blocks_stand_in.spice, whose comparator adds no input capacitance
proc matrix_stand_in_run {} {
    global root startup
    set folder [makeDirectory matrix_[clock clicks]]
    set header [file join $folder header.spice]
    blocks::write_file $header ".temp 27\n.param vdd=1.8 vref=1.2"
    set text [blocks::read_file [file join $root tests cases matrix_stand_in.spice]]
    append text \n [blocks::read_file [file join $root tests cases blocks_stand_in.spice]]
    lassign [ratio::expose $text [concat [ratio::top_nets] {y_p y_n}]] exposed ports
    set netlist [file join $folder netlist.spice]
    blocks::write_file $netlist $exposed
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : {}}]
    set ::env(SPICE_USERINIT_DIR) $startup
    set failed [catch {
        set pipe [blocks::start [blocks::matrix_deck $header $netlist $ports {} 1.8 1.2] $folder matrix]
        lassign [blocks::parse [blocks::finish $pipe $folder matrix]] results
    } message]
    set ::env(SPICE_USERINIT_DIR) $saved
    if {$failed} {
        error $message
    }
    return [blocks::matrix_figures $results]
}

test deck-matrix-known {self terms and couplings of the stand-in read back} -body {
    set matrix [matrix_stand_in_run]
    set expected {
        "self tp4" 20.0 "self tp1" 78.5 "self tn2" 42.5 "self tn6" 18.3 "self tp3" 36.4
        "self x_p" 20.4 "self y_p" 8.25 "self x_n" 21.25 "self y_n" 9.15
        "couple tp4 tp5" 2.0 "couple tp1 tn2" 6.5 "couple tp3 x_p" 0.4 "couple y_p x_n" 0.25
        "couple tn6 bp9" 0.3 "couple y_n bn12" 0.15 "couple tp0 bp0" 64.0 "couple tn7 bn7" 16.0
        "couple tp4 tp6" 0.0 "couple tn6 bn9" 0.0
    }
    set wrong {}
    dict for {name value} $expected {
        if {abs([dict get $matrix $name] - $value) > 0.001} {
            lappend wrong $name [dict get $matrix $name]
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------
# Offset at a code
# ----------------------------------------------------------------------------

proc offset_results {} {
    return [dict create offset_corner -1.25 runs 14 unresolved 0 incomplete 0 bracket_failures 0]
}

test offset-known {the signed offset at the code} -body {
    blocks::offset_figures [offset_results] 16
} -result {offset_mv -1.250 trim_code 16}

test offset-positive {a positive offset keeps its sign} -body {
    dict get [blocks::offset_figures [dict replace [offset_results] offset_corner 2.5] 16] offset_mv
} -result 2.500

test offset-bracket {an offset outside the search range fails} -body {
    blocks::offset_figures [dict replace [offset_results] bracket_failures 1] 16
} -returnCodes error -match glob -result {offset outside*}

test offset-incomplete {a transient that stopped early fails} -body {
    blocks::offset_figures [dict replace [offset_results] incomplete 2] 16
} -returnCodes error -result {2 transients stopped early}

test offset-missing {a missing result fails} -body {
    blocks::offset_figures [dict remove [offset_results] runs] 16
} -returnCodes error -result {result runs is missing}

test offset-bad-trim {a trim that is neither search nor a code fails} -body {
    blocks::comparator_offset h n l f 1.8 27 40
} -returnCodes error -match glob -result {trim must be search or a code*}

cleanupTests
