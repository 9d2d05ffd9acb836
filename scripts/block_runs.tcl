# ============================================================================
# block_runs.tcl  model parameters from block simulations
# ============================================================================

source [file join [file dirname [info script]] kit_cells.tcl]
source [file join [file dirname [info script]] ratio_measure.tcl]
source [file join [file dirname [info script]] trim_search.tcl]

namespace eval blocks {
    variable units          {4 4 2 2 1 1 1 1 4 4 2 2 1 1 1 1}
    variable frequency      1e6
    variable bus_level      0.5
    variable sampler_levels {0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2}
    variable sampler_probe  7
    variable rsource        500
    variable check_tau_ns   1.0
    variable clock_period   10.4e-9
    variable clock_start    1e-9
    variable overdrive_mv   1.0
    variable decisions      3
    variable integration_v  0.4
    variable noise_start    1e4
    variable noise_stop     1e11
    variable kit_names      {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_4}
    variable matrix_tolerance_ff  0.05
    variable matrix_tolerance_rel 0.01
}

# ----------------------------------------------------------------------------
# Simulation and logs
# ----------------------------------------------------------------------------

proc blocks::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc blocks::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Starts ngspice on a deck in the background and returns its pipe. Its
# stderr goes to a file of its own, because notes written there unbuffered
# can split a buffered RESULT line of stdout.
proc blocks::start {deck folder name} {
    set path [file join $folder $name.sp]
    write_file $path $deck
    return [open "|sh -c {cd '$folder' && exec ngspice -b $name.sp > $name.log 2> $name.err}" r]
}

proc blocks::finish {pipe folder name} {
    read $pipe
    if {[catch {close $pipe} message]} {
        error "ngspice failed on [file join $folder $name.sp]: $message"
    }
    return "[read_file [file join $folder $name.log]]\n[read_file [file join $folder $name.err]]"
}

# RESULT lines as a dict and SPECTRUM lines as a list of frequency and
# value pairs. An ngspice error, a garbled or repeated line, a value that
# is not a number or a missing end marker is an error.
proc blocks::parse {text} {
    set results [dict create]
    set spectrum {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|error:|Fatal)|Timestep too small|simulation\(s\) aborted|no such vector|not found} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {^SPECTRUM\M(.*)$} $line -> rest]} {
            set words [regexp -all -inline {\S+} $rest]
            if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] \
                    || ![string is double -strict [lindex $words 1]]} {
                error "garbled line: $line"
            }
            lappend spectrum $words
            continue
        }
        if {![regexp {^RESULT\M(.*)$} $line -> rest]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        if {[llength $words] != 2} {
            error "garbled line: $line"
        }
        lassign $words name value
        if {![string is double -strict $value]} {
            error "result $name is not a number: '$value'"
        }
        if {[dict exists $results $name]} {
            error "result $name given twice"
        }
        dict set results $name $value
    }
    if {![dict exists $results end]} {
        error "the run did not reach its end"
    }
    return [list $results $spectrum]
}

proc blocks::need {results names} {
    foreach name $names {
        if {![dict exists $results $name]} {
            error "result $name is missing"
        }
    }
}

# ----------------------------------------------------------------------------
# Array: coarse and fine weight of every section
# ----------------------------------------------------------------------------

# ratio::run leaves its logs in the folder. They are read again here
# because its figures summarize the weights, and the model needs each one.
proc blocks::sections {header netlist folder vdd} {
    set figures [ratio::run $header $netlist $folder $vdd]
    set text {}
    foreach name {ratio_fine ratio_coarse} {
        append text [read_file [file join $folder $name.log]] \n [read_file [file join $folder $name.err]] \n
    }
    return [list [weights [ratio::parse $text]] $figures]
}

# Coarse weight from the bottom plate, fine weight from the top node
proc blocks::weights {results} {
    set weights [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set weights cc_$side$k [dict get $results [list coarse b$side$k]]
        }
        for {set k 0} {$k < 16} {incr k} {
            dict set weights cf_$side$k [dict get $results [list fine t$side$k]]
        }
    }
    return $weights
}

# ----------------------------------------------------------------------------
# Array deck: buses, sampler and the vcm level, all small-signal
# ----------------------------------------------------------------------------

# Gate levels of the array in each state, in the order sec, sec_b, s, s_b,
# short, vcm, rep, rep_b. Fine: every section open, S closed, replica off.
# Open: S open as well. Replica: open with the replica on Y. Bound:
# sections joined, S open, replica on. Sample: every switch closed.
proc blocks::state_levels {state} {
    switch -- $state {
        fine    { return {0 1 1 0 0 0 0 1} }
        open    { return {0 1 0 1 0 0 0 1} }
        replica { return {0 1 0 1 0 0 1 0} }
        bound   { return {1 0 0 1 0 0 1 0} }
        sample  { return {1 0 1 0 1 1 1 0} }
    }
    error "unknown array state $state"
}

# One copy of the array, its ports named by the exposed netlist. Bottom
# plates are grounded unless the copy is the sampling one, exposed top nets
# float, and every gate line goes to a node of its kind, so that a state is
# set by a few sources.
proc blocks::array_line {ports name} {
    set nodes {}
    foreach port $ports {
        switch -regexp -- $port {
            {^b[pn][0-9]+$}           { lappend nodes [expr {$name in {sample matrix} ? "${name}_$port" : 0}] }
            {^(x_p|x_n|y_p|y_n|vcm)$} { lappend nodes ${name}_$port }
            {^t[pn][0-9]+$}           { lappend nodes ${name}_$port }
            {^sec_g[0-9]+$}           { lappend nodes ${name}_sec }
            {^sec_gb[0-9]+$}          { lappend nodes ${name}_sec_b }
            {^s_g$}                   { lappend nodes ${name}_s }
            {^s_gb$}                  { lappend nodes ${name}_s_b }
            {^short_g$}               { lappend nodes ${name}_short }
            {^vcm_g$}                 { lappend nodes ${name}_vcm_gate }
            {^rep_g$}                 { lappend nodes ${name}_rep }
            {^rep_gb$}                { lappend nodes ${name}_rep_b }
            {^vdd$}                   { lappend nodes vdd }
            {^vss$}                   { lappend nodes 0 }
            default                   { error "port $port of split_array has no level" }
        }
    }
    set lines {}
    set line "xarray_$name"
    foreach node $nodes {
        if {[string length $line] > 90} {
            lappend lines $line
            set line "+"
        }
        append line " " $node
    }
    lappend lines "$line split_array"
    return [join $lines \n]
}

# Gate sources of one copy in a state, as deck lines or as alter commands.
proc blocks::gate_sources {name state vdd mode} {
    set lines {}
    foreach gate {sec sec_b s s_b short vcm_gate rep rep_b} level [state_levels $state] {
        set value [expr {$level ? $vdd : 0}]
        if {$mode eq "deck"} {
            lappend lines "v${name}_$gate ${name}_$gate 0 dc $value"
        } else {
            lappend lines "alter v${name}_$gate dc = $value"
        }
    }
    return [join $lines \n]
}

proc blocks::array_deck {header netlist ports cells vdd vref {parts {buses sampler}}} {
    variable units
    variable frequency
    variable bus_level
    variable sampler_levels
    variable sampler_probe
    variable rsource
    variable check_tau_ns

    set lines [list "* block runs, buses and sampler" \
        ".include \"$header\"" ".include \"$netlist\"" $cells \
        "vsupply vdd 0 {vdd}" "vreference vref 0 {vref}" \
        "xhigh vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_1" \
        "xlow 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_1"]

    # vcm level from the divider
    lappend lines "xvcm vref vcm_level 0 vcm_divider"

    # buses, each one driven in turn, comparator in reset at zero trim
    lappend lines [array_line $ports bus] [gate_sources bus fine $vdd deck] \
        "xcomp_bus bus_x_n bus_x_p off off off off off on vref bus_out bus_out_b vdd 0 comparator" \
        "xload_bus bus_out 0 0 vdd vdd bus_decision sky130_fd_sc_hd__buf_1" \
        "vbus_vcm bus_vcm 0 dc $bus_level"
    foreach bus {x_p x_n y_p y_n} {
        lappend lines "vbus_$bus bus_$bus 0 dc $bus_level ac 0"
    }

    # sampling side P through the source resistance, side N at the mirror level
    if {"sampler" in $parts} {
        lappend lines [array_line $ports sample] [gate_sources sample sample $vdd deck] \
            "xcomp_sample sample_x_n sample_x_p off off off off off on vref sample_out sample_out_b vdd 0 comparator" \
            "xload_sample sample_out 0 0 vdd vdd sample_decision sky130_fd_sc_hd__buf_1" \
            "xvcm_sample vref sample_vcm 0 vcm_divider" \
            "vsample_p source_p 0 dc 0 ac 1" \
            "vsample_n source_n 0 dc 0" \
            "rsource_p source_p sample_inp $rsource" \
            "rsource_n source_n sample_inn $rsource" \
            "rcheck source_p check [expr {$check_tau_ns * 1e-9 / 0.5e-12}]" \
            "ccheck check 0 0.5p"
        foreach side {p n} input {sample_inp sample_inn} {
            for {set k 0} {$k < 16} {incr k} {
                for {set unit 0} {$unit < [lindex $units $k]} {incr unit} {
                    lappend lines \
                        "xswitch_$side${k}_$unit $input sample_b$side$k on off vdd 0 sample_switch" \
                        "xdriver_$side${k}_$unit off off on sample_b$side$k vref vdd 0 plate_driver"
                }
            }
        }
    }

    # runs, with the sampling input at ground while the buses are read
    set scale "1e15 / (2 * pi * $frequency)"
    lappend lines ".control" "set num_threads=1" "op" \
        "echo \"RESULT vcm_v \$&v(vcm_level)\"" "destroy all"
    foreach {state name drives} {
        fine    fine      {x y}
        open    open_x    x
        open    open_y    y
        replica replica_y y
        bound   bound_x   x
        bound   bound_y   y
    } {
        lappend lines [gate_sources bus $state $vdd alter]
        foreach side {p n} {
            set sum {}
            foreach bus $drives {
                lappend lines "alter @vbus_${bus}_$side\[acmag\] = 1"
                lappend sum "i(vbus_${bus}_$side)"
            }
            lappend lines "ac lin 1 $frequency $frequency" \
                "let capacitance = -imag([join $sum +]) * $scale" \
                "echo \"RESULT ${name}_$side \$&capacitance\"" "destroy all"
            foreach bus $drives {
                lappend lines "alter @vbus_${bus}_$side\[acmag\] = 0"
            }
        }
    }
    set index 0
    foreach level [expr {"sampler" in $parts ? $sampler_levels : {}}] {
        lappend lines "alter vsample_p dc = $level" \
            "alter vsample_n dc = [expr {$vref - $level}]" \
            "ac lin 1 $frequency $frequency" \
            "let plate = v(sample_bp$sampler_probe)" \
            "let plate_re = real(plate)" "let plate_im = imag(plate)" \
            "let check_re = real(v(check))" "let check_im = imag(v(check))" \
            "echo \"RESULT sampler_v_$index $level\"" \
            "echo \"RESULT sampler_re_$index \$&plate_re\"" \
            "echo \"RESULT sampler_im_$index \$&plate_im\"" \
            "echo \"RESULT check_re_$index \$&check_re\"" \
            "echo \"RESULT check_im_$index \$&check_im\"" \
            "destroy all"
        incr index
    }
    lappend lines "echo \"RESULT end 1\"" ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Capacitance matrix deck
# ----------------------------------------------------------------------------

# Nodes that float in the fine phase with S open: the section tops and the
# four buses. The replica input is not among them, since the model keeps it
# as crep alone.
proc blocks::floating_nets {} {
    return [concat [ratio::top_nets] {x_p y_p x_n y_n}]
}

# One copy of the array in the open state with the comparator in reset on
# its X buses, every floating node and every bottom plate on a source of its
# own. Each floating node is driven in turn, and the currents of all the
# other sources give its couplings. The channels of closed switches are not
# read, because the model leaves out their charge.
proc blocks::matrix_deck {header netlist ports cells vdd vref} {
    variable frequency
    variable bus_level

    set lines [list "* block runs, capacitance matrix of the floating nodes" \
        ".include \"$header\"" ".include \"$netlist\"" $cells \
        "vsupply vdd 0 {vdd}" "vreference vref 0 {vref}" \
        "xhigh vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_1" \
        "xlow 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_1"]

    lappend lines [array_line $ports matrix] [gate_sources matrix open $vdd deck] \
        "xcomp_matrix matrix_x_n matrix_x_p off off off off off on vref matrix_out matrix_out_b vdd 0 comparator" \
        "xload_matrix matrix_out 0 0 vdd vdd matrix_decision sky130_fd_sc_hd__buf_1" \
        "vmatrix_vcm matrix_vcm 0 dc $bus_level"
    foreach net [floating_nets] {
        lappend lines "vm_$net matrix_$net 0 dc $bus_level ac 0"
    }
    foreach net [ratio::bottom_nets] {
        lappend lines "vm_$net matrix_$net 0 dc 0 ac 0"
    }

    set scale "1e15 / (2 * pi * $frequency)"
    set others [concat [floating_nets] [ratio::bottom_nets]]
    lappend lines ".control" "set num_threads=1"
    foreach net [floating_nets] {
        lappend lines "alter @vm_$net\[acmag\] = 1" "ac lin 1 $frequency $frequency" \
            "let value = -imag(i(vm_$net)) * $scale" "echo \"RESULT self_$net \$&value\""
        foreach other $others {
            if {$other ne $net} {
                lappend lines "let value = imag(i(vm_$other)) * $scale" \
                    "echo \"RESULT couple_${net}_$other \$&value\""
            }
        }
        lappend lines "alter @vm_$net\[acmag\] = 0" "destroy all"
    }
    lappend lines "echo \"RESULT end 1\"" ".endc" ".end"
    return [join $lines \n]
}

# Self capacitance of every floating node and its coupling to every other
# floating node and to every bottom plate, in fF, as model parameters named
# "self NODE" and "couple NODE OTHER". A coupling between two floating nodes
# is read from both ends, and the two readings must agree within
# matrix_tolerance_ff plus matrix_tolerance_rel of the larger; their mean is
# kept. The off switches are not exactly reciprocal, and at ff_hot a top and
# its bus read 0.013 fF apart from the two ends.
proc blocks::matrix_figures {results} {
    variable matrix_tolerance_ff
    variable matrix_tolerance_rel
    set nets [floating_nets]
    set matrix [dict create]

    foreach net $nets {
        need $results self_$net
        set value [dict get $results self_$net]
        if {$value <= 0} {
            error "self capacitance of $net is not positive: $value fF"
        }
        dict set matrix "self $net" [format %.4f $value]
    }

    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        foreach other [lrange $nets [expr {$i + 1}] end] {
            need $results [list couple_${net}_$other couple_${other}_$net]
            set forward [dict get $results couple_${net}_$other]
            set backward [dict get $results couple_${other}_$net]
            set allowed [expr {$matrix_tolerance_ff + $matrix_tolerance_rel * max(abs($forward), abs($backward))}]
            if {abs($forward - $backward) > $allowed} {
                error "coupling of $net and $other reads $forward fF from $net and $backward fF from $other"
            }
            dict set matrix "couple $net $other" [coupling $net $other [expr {($forward + $backward) / 2.0}]]
        }
    }

    foreach net $nets {
        foreach bottom [ratio::bottom_nets] {
            need $results couple_${net}_$bottom
            dict set matrix "couple $net $bottom" [coupling $net $bottom [dict get $results couple_${net}_$bottom]]
        }
    }
    return $matrix
}

# A coupling below zero by less than the tolerance is written as zero
proc blocks::coupling {net other value} {
    variable matrix_tolerance_ff
    if {$value < -$matrix_tolerance_ff} {
        error "coupling of $net and $other is negative: $value fF"
    }
    return [format %.4f [expr {max(0.0, $value)}]]
}

# Largest coupling between the tops of two sections, and the largest
# difference between a coupling of side P and the same one of side N
proc blocks::matrix_summary {matrix} {
    set largest {}
    set unequal {}
    for {set i 0} {$i < 16} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 16} {incr j} {
            foreach pair [list "tp$i tp$j" "tn$i tn$j" "tp$i tn$j" "tp$j tn$i"] {
                set value [dict get $matrix "couple $pair"]
                if {$largest eq {} || $value > [lindex $largest 0]} {
                    set largest [list $value $pair]
                }
            }
            set difference [expr {[dict get $matrix "couple tp$i tp$j"] - [dict get $matrix "couple tn$i tn$j"]}]
            if {$unequal eq {} || abs($difference) > abs([lindex $unequal 0])} {
                set unequal [list $difference "tp$i tp$j"]
            }
        }
    }
    return [dict create \
        top_coupling_max_ff       [format %.3f [lindex $largest 0]] \
        top_coupling_max_pair     [join [lindex $largest 1] -] \
        top_coupling_unequal_ff   [format %.3f [lindex $unequal 0]] \
        top_coupling_unequal_pair [join [lindex $unequal 1] -]]
}

# Total of each top line as cf_p0 .. cf_n15, for the bus figures
proc blocks::top_totals {matrix} {
    set totals [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set totals cf_$side$k [dict get $matrix "self t$side$k"]
        }
    }
    return $totals
}

# ----------------------------------------------------------------------------
# Array deck figures
# ----------------------------------------------------------------------------

# Fixed capacitance of each bus, read with every section open and S open:
# cx on X, cy on Y, and crep as what the replica adds to Y. The sum of the
# fine weights counts the coupling between the top lines of joined
# sections once for each line, so the bound-state totals come out below
# the fixed parts plus those sums. The shortfall is printed, and the fine
# total with S closed is checked against cx + cy.
proc blocks::bus_figures {results weights} {
    set figures [dict create]
    foreach side {p n} {
        need $results [lmap name {fine open_x open_y replica_y bound_x bound_y} {set name ${name}_$side}]
        set first 0.0
        set second 0.0
        for {set k 0} {$k < 16} {incr k} {
            if {![dict exists $weights cf_$side$k]} {
                error "no fine weight cf_$side$k"
            }
            if {$k < 8} {
                set first [expr {$first + [dict get $weights cf_$side$k]}]
            } else {
                set second [expr {$second + [dict get $weights cf_$side$k]}]
            }
        }
        set cx [dict get $results open_x_$side]
        set cy [dict get $results open_y_$side]
        set crep [expr {[dict get $results replica_y_$side] - $cy}]
        set fine [dict get $results fine_$side]
        foreach name {cx cy crep fine} {
            if {[set $name] <= 0} {
                error "bus capacitance $name of side $side is not positive: [set $name] fF"
            }
        }
        if {abs($fine - $cx - $cy) > 0.1 * $fine} {
            error "side $side: fine total $fine fF is not cx + cy = [expr {$cx + $cy}] fF"
        }
        dict set figures cx_$side [format %.3f $cx]
        dict set figures cy_$side [format %.3f $cy]
        dict set figures crep_$side [format %.3f $crep]
        dict set figures fine_total_${side}_ff [format %.3f $fine]
        dict set figures bound_x_${side}_ff [format %.3f [dict get $results bound_x_$side]]
        dict set figures bound_y_${side}_ff [format %.3f [dict get $results bound_y_$side]]
        dict set figures bound_x_${side}_shortfall_ff \
            [format %.3f [expr {$cx + $first - [dict get $results bound_x_$side]}]]
        dict set figures bound_y_${side}_shortfall_ff \
            [format %.3f [expr {$cy + $crep + $second - [dict get $results bound_y_$side]}]]
    }
    return $figures
}

# Lag of the plate behind the source, from the phase at one low frequency.
# For a single pole this is its time constant, and for any network the
# delay that a ramp sees.
proc blocks::lag_ns {re im} {
    variable frequency
    if {$re <= 0} {
        error "no transfer to the plate: real part $re"
    }
    return [expr {-$im / ($re * 2 * acos(-1) * $frequency) * 1e9}]
}

proc blocks::sampler_figures {results} {
    variable sampler_levels
    variable check_tau_ns
    set figures [dict create sampler_points [llength $sampler_levels]]
    set previous {}
    for {set index 0} {$index < [llength $sampler_levels]} {incr index} {
        need $results [list sampler_v_$index sampler_re_$index sampler_im_$index \
            check_re_$index check_im_$index]
        set check [lag_ns [dict get $results check_re_$index] [dict get $results check_im_$index]]
        if {abs($check / $check_tau_ns - 1) > 0.03} {
            error "the $check_tau_ns ns check network reads $check ns"
        }
        set level [dict get $results sampler_v_$index]
        if {$previous ne {} && $level <= $previous} {
            error "sampler levels do not rise at point $index"
        }
        set previous $level
        set tau [lag_ns [dict get $results sampler_re_$index] [dict get $results sampler_im_$index]]
        if {$tau <= 0} {
            error "sampler time constant at $level V is not positive: $tau ns"
        }
        dict set figures sampler_v_$index $level
        dict set figures sampler_tau_$index [format %.4f $tau]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Comparator offset
# ----------------------------------------------------------------------------

# Offset at the corner at one trim code, with the trim procedure's own
# deck and searches.
proc blocks::offset_deck {header netlist cells vdd temp code} {
    set lines [list ".control" "set num_threads=1" "setplot const"]
    foreach name $trim::state {
        lappend lines "let $name = 0"
    }
    lappend lines [trim::condition $vdd $temp] [trim::offsets trim::comparator_decision [list $code offset_corner]]
    foreach name {offset_corner runs unresolved incomplete bracket_failures} {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines "echo \"RESULT end 1\"" ".endc"
    return [join [list "* comparator offset at code $code" \
        ".include \"$header\"" ".include \"$netlist\"" $cells \
        [trim::surroundings] [join $lines \n] ".end"] \n]
}

proc blocks::offset_figures {results code} {
    need $results {offset_corner runs unresolved incomplete bracket_failures}
    dict with results {}
    if {$runs < 1} {
        error "no decision was simulated"
    }
    if {$incomplete > 0} {
        error "$incomplete transients stopped early"
    }
    if {$bracket_failures > 0} {
        error "offset outside +-$::trim::range_mv mV at code $code"
    }
    return [dict create offset_mv [format %.3f $offset_corner] trim_code $code]
}

# Trimmed by the project's procedure with "search", else the offset at
# the given code.
proc blocks::comparator_offset {header netlist library folder vdd temp trim} {
    if {$trim eq "search"} {
        set found [trim::run $header $netlist $library $folder $vdd $temp]
        if {![dict exists $found offset_signed_mv]} {
            error "the trim procedure gives no signed offset"
        }
        return [dict create offset_mv [dict get $found offset_signed_mv] \
            trim_code [dict get $found trim_code]]
    }
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 31} {
        error "trim must be search or a code from 0 to 31, not '$trim'"
    }
    set cells [kit::cells $library {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2}]
    set pipe [start [offset_deck $header $netlist $cells $vdd $temp $trim] $folder offset]
    lassign [parse [finish $pipe $folder offset]] results
    return [offset_figures $results $trim]
}

# ----------------------------------------------------------------------------
# Comparator timing and noise deck
# ----------------------------------------------------------------------------

proc blocks::numbered {stem count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names $stem$k
    }
    return [join $names]
}

# Differential inputs of the decisions, alternating about the offset so
# that the latch flips on each one after the first.
proc blocks::timing_inputs {offset_mv} {
    variable decisions
    variable overdrive_mv
    set inputs {}
    for {set k 0} {$k < $decisions} {incr k} {
        set sign [expr {$k % 2 == 0 ? 1 : -1}]
        lappend inputs [expr {$offset_mv + $sign * $overdrive_mv}]
    }
    return $inputs
}

# Inputs change 0.5 ns after the rising clock edge, while the comparator
# is in reset.
proc blocks::input_source {name node inputs sign} {
    variable clock_period
    variable clock_start
    set points [list 0 [expr {$sign * [lindex $inputs 0] * 0.5e-3}]]
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set change [expr {$clock_start + 0.5e-9 + $k * $clock_period}]
        lappend points $change [expr {$sign * [lindex $inputs [expr {$k - 1}]] * 0.5e-3}] \
            [expr {$change + 0.1e-9}] [expr {$sign * [lindex $inputs $k] * 0.5e-3}]
    }
    return "$name $node common pwl([join $points])"
}

proc blocks::timing_deck {header netlist cells vdd code offset_mv} {
    variable clock_period
    variable clock_start
    variable decisions
    variable integration_v
    variable noise_start
    variable noise_stop

    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1 ? "high" : "low"}]
    }
    set inputs [timing_inputs $offset_mv]
    set half_period [expr {$clock_period / 2}]
    set stop [expr {$clock_start + ($decisions + 0.2) * $clock_period}]

    set lines [list "* block runs, comparator timing and noise" \
        ".include \"$header\"" ".include \"$netlist\"" $cells \
        "vsupply vdd 0 {vdd}" "vlogic vdd_logic 0 {vdd}" "vreference vref 0 {vref}" \
        "xhigh vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_1" \
        "xlow 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_1"]

    # Clock through the kit buffer and the phase generator, comparator
    # enabled. The generator's supply is named vdda because ngspice drops a
    # node named like a parameter from an instance line of 98 nodes or more.
    lappend lines "vanalog vdda 0 {vdd}" \
        "vclk clk_source 0 pulse(0 {vdd} $clock_start 100p 100p [expr {$half_period - 100e-12}] $clock_period)" \
        "rclk clk_source clk_in 50" \
        "xclock clk_in 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_4" \
        "xphase clk low low low low low low low high [lrepeat 48 low]" \
        "+ samp_g samp_gb vcm_g short_g s_g s_gb rep_g rep_gb" \
        "+ [numbered sec_g 16]" "+ [numbered sec_gb 16] en en_b" \
        "+ [numbered dpb 16]" "+ [numbered dnb 16]" \
        "+ comp_clk vdda 0 phase_gen"

    # fine-phase source on each input, as in the trim deck
    lappend lines "vcommon common 0 0.5" \
        [input_source vdiffp inp_source $inputs 1] \
        [input_source vdiffn inn_source $inputs -1] \
        "xrp inp_source inp 0 sky130_fd_pr__res_high_po W=0.69 L=5" \
        "xrn inn_source inn 0 sky130_fd_pr__res_high_po W=0.69 L=5" \
        "xcp1 inp 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1" \
        "xcp2 inp 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1" \
        "xcn1 inn 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1" \
        "xcn2 inn 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1" \
        "cwp inp 0 15f" "cwn inn 0 15f" \
        "xdut inp inn comp_clk [join $bits] vref out out_b vdd 0 comparator" \
        "xload_p out 0 0 vdd_logic vdd_logic decision sky130_fd_sc_hd__buf_1" \
        "xload_n out_b 0 0 vdd_logic vdd_logic decision_b sky130_fd_sc_hd__buf_1"

    # A second comparator in its evaluation state, its first-stage outputs
    # held at mid-integration. The held sources carry the first-stage
    # output current, and noiseless controlled sources turn it into a
    # voltage for .noise.
    lappend lines \
        "vnoise_p noise_inp 0 dc 0.5 ac 1" \
        "vnoise_n noise_inn 0 dc 0.5" \
        "xnoise noise_inp noise_inn high [join $bits] vref noise_out noise_out_b vdd 0 comparator" \
        "vhold_p xnoise.dp 0 dc [expr {$integration_v / 2}]" \
        "vhold_n xnoise.dn 0 dc [expr {$integration_v / 2}]" \
        "hsense_p sense_p 0 vhold_p 1" \
        "hsense_n sense_n 0 vhold_n 1"

    lappend lines ".control" "set num_threads=1" \
        "noise v(sense_p, sense_n) vnoise_p dec 10 $noise_start $noise_stop" \
        "setplot noise1" \
        "let count = length(frequency)" \
        "let k = 0" \
        "while k lt count" \
        "  let f = real(frequency\[k\])" \
        "  let density = real(inoise_spectrum\[k\])" \
        "  echo \"SPECTRUM \$&f \$&density\"" \
        "  let k = k + 1" \
        "end" \
        "save v(clk) v(comp_clk) v(out) v(xdut.dp) v(xdut.dn)" \
        "tran 5p $stop 0 20p" \
        "let half = [expr {$vdd / 2.0}]" \
        "let first_stage = (v(xdut.dp) + v(xdut.dn)) / 2"

    # A failed measure keeps its old value, so every one is preset.
    for {set k 0} {$k < $decisions} {incr k} {
        set edge [expr {$k + 1}]
        set positive [expr {[lindex $inputs $k] > $offset_mv}]
        lappend lines \
            "let clock_fall = -1" "let comparator_rise = -1" "let integrated = -1" \
            "let out_cross = -1" "let out_end = -1" \
            "meas tran clock_fall when v(clk)=\$&half fall=$edge" \
            "meas tran comparator_rise when v(comp_clk)=\$&half rise=$edge" \
            "meas tran integrated when first_stage=$integration_v rise=$edge" \
            "let settled = comparator_rise + 4.5e-9" \
            "meas tran out_end find v(out) at=\$&settled" \
            "meas tran out_cross when v(out)=\$&half [expr {$positive ? "rise" : "fall"}]=1 td=\$&comparator_rise" \
            "echo \"RESULT clock_fall_$k \$&clock_fall\"" \
            "echo \"RESULT comparator_rise_$k \$&comparator_rise\"" \
            "echo \"RESULT integrated_$k \$&integrated\"" \
            "echo \"RESULT out_cross_$k \$&out_cross\"" \
            "echo \"RESULT out_end_$k \$&out_end\"" \
            "echo \"RESULT expected_$k $positive\""
    }
    lappend lines "echo \"RESULT supply \$&half\"" "echo \"RESULT end 1\"" ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Timing and noise figures
# ----------------------------------------------------------------------------

# Decision delay from the comparator clock edge, clock delay from the
# falling clk edge, and the first stage's integration time, taken on every
# decision after the first, where the latch must flip. A wrong decision
# or an edge that was not found is an error.
proc blocks::timing_figures {results} {
    variable decisions
    set delay 0.0
    set clock 0.0
    set integration 0.0
    need $results supply
    set half [dict get $results supply]
    for {set k 1} {$k < $decisions} {incr k} {
        set names {clock_fall comparator_rise integrated out_cross out_end expected}
        need $results [lmap name $names {set name ${name}_$k}]
        foreach name $names {
            set $name [dict get $results ${name}_$k]
        }
        if {($out_end > $half) != ($expected != 0)} {
            error "decision $k has the wrong sign"
        }
        if {$clock_fall <= 0 || $comparator_rise <= $clock_fall} {
            error "comparator clock edge $k not found after the clk edge"
        }
        if {$out_cross <= $comparator_rise} {
            error "decision $k has no output edge"
        }
        if {$integrated <= $comparator_rise} {
            error "first stage of decision $k did not reach its end of integration"
        }
        set delay [expr {max($delay, $out_cross - $comparator_rise)}]
        set clock [expr {max($clock, $comparator_rise - $clock_fall)}]
        set integration [expr {max($integration, $integrated - $comparator_rise)}]
    }
    return [dict create \
        delay_ns        [format %.4f [expr {$delay * 1e9}]] \
        clock_delay_ns  [format %.4f [expr {$clock * 1e9}]] \
        integration_ns  [format %.4f [expr {$integration * 1e9}]]]
}

# Input-referred rms noise in uV of a first stage that integrates for
# time_ns: the density weighted by the integrator's sinc^2 and integrated.
# The density is interpolated log-log between its points and held flat
# beyond them. Above 40 / T the sinc^2 is replaced by its mean, whose
# integral to infinity is closed.
proc blocks::noise_uv {spectrum time_ns} {
    if {[llength $spectrum] < 2} {
        error "the noise spectrum has fewer than two points"
    }
    if {![string is double -strict $time_ns] || $time_ns <= 0} {
        error "integration time is not positive: $time_ns"
    }
    set previous 0
    foreach point $spectrum {
        lassign $point frequency density
        if {$frequency <= $previous || $density <= 0} {
            error "noise spectrum point $point is out of order or not positive"
        }
        set previous $frequency
    }
    set time [expr {$time_ns * 1e-9}]
    set pi [expr {acos(-1)}]
    set start [lindex $spectrum 0 0]
    set corner [expr {1.0 / $time}]
    set stop [expr {40.0 / $time}]

    set grid {}
    if {$start < $corner} {
        set steps 400
        for {set i 0} {$i < $steps} {incr i} {
            lappend grid [expr {$start * pow($corner / $start, double($i) / $steps)}]
        }
    }
    set step [expr {1.0 / (40 * $time)}]
    for {set f [expr {max($start, $corner)}]} {$f <= $stop} {set f [expr {$f + $step}]} {
        lappend grid $f
    }

    set total 0.0
    set last_f {}
    set last_value {}
    set index 0
    foreach f $grid {
        while {$index < [llength $spectrum] - 2 && [lindex $spectrum [expr {$index + 1}] 0] < $f} {
            incr index
        }
        set density [density_at $spectrum $index $f]
        set x [expr {$pi * $f * $time}]
        set weight [expr {$x == 0 ? 1.0 : pow(sin($x) / $x, 2)}]
        set value [expr {$density * $density * $weight}]
        if {$last_f ne {}} {
            set total [expr {$total + 0.5 * ($value + $last_value) * ($f - $last_f)}]
        }
        set last_f $f
        set last_value $value
    }
    set density [density_at $spectrum $index $last_f]
    set total [expr {$total + $density * $density / (2 * $pi * $pi * $time * $time * $last_f)}]
    return [expr {sqrt($total) * 1e6}]
}

proc blocks::density_at {spectrum index f} {
    lassign [lindex $spectrum $index] f1 d1
    lassign [lindex $spectrum [expr {$index + 1}]] f2 d2
    if {$f <= $f1} {
        return $d1
    }
    if {$f >= $f2} {
        return $d2
    }
    return [expr {exp(log($d1) + (log($d2) - log($d1)) * log(double($f) / $f1) / log(double($f2) / $f1))}]
}

# ----------------------------------------------------------------------------
# All block runs of one corner
# ----------------------------------------------------------------------------

# Returns the model's parameters and a dict of the figures printed beside
# them. The decks run two at a time: the matrix beside the ratio runs, then
# the array beside the trim, then the array beside the timing.
proc blocks::run {header netlist library folder vdd temp vref trim} {
    variable kit_names
    set folder [file normalize $folder]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    file mkdir $folder
    set cells [kit::cells $library $kit_names]
    set netlist_text [read_file $netlist]

    lassign [ratio::expose $netlist_text [concat [ratio::top_nets] {y_p y_n}]] exposed ports
    set matrix_path [file join $folder block_matrix_netlist.spice]
    write_file $matrix_path $exposed
    set matrix_pipe [start [matrix_deck $header $matrix_path $ports $cells $vdd $vref] $folder block_matrix]
    lassign [sections $header $netlist $folder $vdd] weights ratio_figures
    lassign [parse [finish $matrix_pipe $folder block_matrix]] matrix_results
    set matrix [matrix_figures $matrix_results]

    lassign [ratio::expose $netlist_text {y_p y_n}] exposed ports
    set exposed_path [file join $folder block_netlist.spice]
    write_file $exposed_path $exposed
    set array_pipe [start [array_deck $header $exposed_path $ports $cells $vdd $vref] $folder block_array]

    set offset [comparator_offset $header $netlist $library $folder $vdd $temp $trim]
    set code [dict get $offset trim_code]
    set offset_mv [dict get $offset offset_mv]
    set timing_pipe [start [timing_deck $header $netlist $cells $vdd $code $offset_mv] $folder block_timing]

    lassign [parse [finish $array_pipe $folder block_array]] array_results
    lassign [parse [finish $timing_pipe $folder block_timing]] timing_results spectrum

    set timing [timing_figures $timing_results]
    set noise [noise_uv $spectrum [dict get $timing integration_ns]]

    need $array_results vcm_v
    set parameters [dict create vref $vref vcm [format %.4f [dict get $array_results vcm_v]] temp $temp]
    set buses [bus_figures $array_results $weights]
    set parameters [dict merge $parameters $matrix]
    foreach name {crep_p crep_n} {
        dict set parameters $name [dict get $buses $name]
    }
    dict set parameters offset_mv $offset_mv
    dict set parameters noise_uv [format %.1f $noise]
    dict set parameters delay_ns [dict get $timing delay_ns]
    dict set parameters clock_delay_ns [dict get $timing clock_delay_ns]
    set parameters [dict merge $parameters [sampler_figures $array_results]]

    set figures [dict remove $buses crep_p crep_n]
    set figures [dict merge $figures [matrix_summary $matrix] [dict create \
        trim_code           $code \
        integration_ns      [dict get $timing integration_ns] \
        section_error_pct   [dict get $ratio_figures section_error_pct]]]
    return [list $parameters $figures]
}
