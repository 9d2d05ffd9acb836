# ============================================================================
# model_measure.tcl  runs of the real-number model and their figures
# ============================================================================

package require math::fourier

namespace eval model {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable binary   [file join $root build sar8_model]
    variable points   8192
    variable periods  3989
    variable dbfs     -1
    variable sections {4 4 2 2 1 1 1 1 4 4 2 2 1 1 1 1}
    variable scalars {
        vref vcm temp crep_p crep_n offset_mv noise_uv delay_ns clock_delay_ns sampler_points
    }
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Section tops and buses, whose capacitance matrix the model holds
proc model::floating {} {
    set nodes {}
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            lappend nodes t$side$k
        }
    }
    return [concat $nodes {x_p y_p x_n y_n}]
}

proc model::bottoms {} {
    set nodes {}
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            lappend nodes b$side$k
        }
    }
    return $nodes
}

# Self terms, then each pair of floating nodes once, then each floating
# node against each bottom plate
proc model::matrix_names {} {
    set floating [floating]
    set names [lmap node $floating {list self $node}]
    for {set i 0} {$i < [llength $floating]} {incr i} {
        foreach other [lrange $floating [expr {$i + 1}] end] {
            lappend names [list couple [lindex $floating $i] $other]
        }
    }
    foreach node $floating {
        foreach bottom [bottoms] {
            lappend names [list couple $node $bottom]
        }
    }
    return $names
}

# Every name the model reads, in the order of the file
proc model::names {points} {
    variable scalars
    set names [concat $scalars [matrix_names]]
    for {set i 0} {$i < $points} {incr i} {
        lappend names sampler_v_$i sampler_tau_$i
    }
    return $names
}

proc model::write_params {path parameters {comment {}}} {
    if {![dict exists $parameters sampler_points]} {
        error "no sampler_points among the parameters"
    }
    set names [names [dict get $parameters sampler_points]]
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    foreach name [dict keys $parameters] {
        if {![dict exists $known $name]} {
            error "unknown model parameter $name"
        }
    }
    set lines {}
    foreach line [split $comment \n] {
        lappend lines "# $line"
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is missing"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value]} {
            error "model parameter $name is not a number: '$value'"
        }
        lappend lines [format "%-16s %s" $name $value]
    }
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The model's output lines of one kind, checked for errors and the end mark
proc model::run {params arguments kind} {
    variable binary
    if {![file executable $binary]} {
        error "no model binary $binary (make model)"
    }
    if {![file readable $params]} {
        error "no parameter file $params"
    }
    if {[catch {exec $binary +params=$params {*}$arguments 2>@1} text]} {
        error "model run failed: [string range $text 0 400]"
    }
    set values {}
    set ended 0
    foreach line [split $text \n] {
        if {[string match ERROR* $line]} {
            error "model: $line"
        }
        if {$line eq "END"} {
            set ended 1
        } elseif {[lindex $line 0] eq $kind} {
            if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]
                    || ![string is double -strict [lindex $line 2]]} {
                error "garbled model line: $line"
            }
            lappend values [lindex $line 1] [lindex $line 2]
        }
    }
    if {!$ended} {
        error "model run did not reach its end"
    }
    return $values
}

proc model::options {arguments} {
    set plus {}
    foreach {name value} $arguments {
        switch -- $name {
            -noise     { lappend plus +noise=$value }
            -seed      { lappend plus +seed=$value }
            -offset_mv { lappend plus +offset_mv=$value }
            default    { error "unknown option $name" }
        }
    }
    return $plus
}

# Codes of held differential inputs in V, one conversion each
proc model::convert {params inputs args} {
    if {[llength $inputs] == 0} {
        error "no inputs to convert"
    }
    # a temporary file, so that no run writes into the source tree
    set file [file tempfile path model_inputs]
    puts $file [join $inputs \n]
    close $file
    set codes {}
    set expected 0
    set result [catch {run $params [list +inputs=$path {*}[options $args]] CODE} lines]
    file delete $path
    if {$result} {
        error $lines
    }
    foreach {index code} $lines {
        if {$index != $expected} {
            error "code $index out of order"
        }
        lappend codes $code
        incr expected
    }
    if {[llength $codes] != [llength $inputs]} {
        error "[llength $codes] codes for [llength $inputs] inputs"
    }
    return $codes
}

# The 255 code edges in V, found without noise
proc model::edges {params args} {
    set edges {}
    set expected 1
    foreach {index level} [run $params [list +edges +noise=0 {*}[options $args]] EDGE] {
        if {$index != $expected} {
            error "edge $index out of order"
        }
        lappend edges $level
        incr expected
    }
    if {[llength $edges] != 255} {
        error "[llength $edges] edges instead of 255"
    }
    return $edges
}

# Codes of a coherent record of a tone near 3.9 MHz
proc model::tone {params args} {
    variable points
    variable periods
    variable dbfs
    set codes {}
    foreach {index code} [run $params [list +tone=$points +periods=$periods +dbfs=$dbfs \
            {*}[options $args]] CODE] {
        lappend codes $code
    }
    if {[llength $codes] != $points} {
        error "[llength $codes] codes of a $points-point record"
    }
    return $codes
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# DNL of every inner code and INL at every edge, in LSB of the mean step
# between the first and last edge. A code of no width is missing.
proc model::linearity {edges} {
    if {[llength $edges] != 255} {
        error "[llength $edges] edges instead of 255"
    }
    foreach level $edges {
        if {![string is double -strict $level]} {
            error "edge is not a number: '$level'"
        }
    }
    set first [lindex $edges 0]
    set step [expr {([lindex $edges end] - $first) / 254.0}]
    if {$step <= 0} {
        error "the last edge is not above the first"
    }

    set dnl {}
    set missing 0
    for {set k 1} {$k < 255} {incr k} {
        set width [expr {[lindex $edges $k] - [lindex $edges [expr {$k - 1}]]}]
        if {$width <= 0} {
            incr missing
            set width 0.0
        }
        lappend dnl [expr {$width / $step - 1.0}]
    }
    set inl {}
    for {set k 0} {$k < 255} {incr k} {
        lappend inl [expr {([lindex $edges $k] - $first) / $step - $k}]
    }
    return [dict create \
        dnl_lsb       [worst $dnl] \
        inl_lsb       [worst $inl] \
        missing_codes $missing \
        lsb_v         $step \
        dnl           $dnl \
        inl           $inl]
}

proc model::worst {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# DFT of a record less its mean
proc model::centred_dft {codes} {
    if {[llength $codes] == 0} {
        error "empty record"
    }
    set mean 0.0
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "code is not a number: '$code'"
        }
        set mean [expr {$mean + $code}]
    }
    set mean [expr {$mean / [llength $codes]}]
    set centred {}
    foreach code $codes {
        lappend centred [expr {$code - $mean}]
    }
    return [math::fourier::dft $centred]
}

# Signal to noise and distortion of a coherent record: the power of the
# tone's bin against every other bin but DC.
proc model::sndr {codes periods} {
    set count [llength $codes]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "record of $count points is not a power of two of at least 64"
    }
    if {$periods < 1 || $periods >= $count / 2} {
        error "tone bin $periods outside the record's band"
    }
    set spectrum [centred_dft $codes]

    set signal 0.0
    set rest 0.0
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        set power [expr {$re * $re + $im * $im}]

        # the Nyquist bin has no mirror image
        if {$bin == $count / 2} {
            set power [expr {$power / 2.0}]
        }
        if {$bin == $periods} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$signal <= 0} {
        error "no power in the tone's bin $periods"
    }
    if {$rest <= 0} {
        error "no noise or distortion in the record"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}
