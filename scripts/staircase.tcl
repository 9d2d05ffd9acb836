# ============================================================================
# staircase.tcl  code widths from a staircase of held inputs
# ============================================================================

namespace eval staircase {
    # Inputs in LSB above negative full scale, 0.2 LSB apart, over the fine
    # codes 11 to 14 and 18 to 20 with room for transitions about 0.75 LSB
    # late or early
    variable windows {{10.25 16.05} {17.25 22.05}}
    variable step    0.2
    variable codes   {11 12 13 14 18 19 20}
    variable per_run 8
    variable levels  256
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc staircase::inputs {} {
    variable windows
    variable step
    set inputs {}
    foreach window $windows {
        lassign $window low high
        set count [expr {int(round(($high - $low) / $step))}]
        for {set k 0} {$k <= $count} {incr k} {
            lappend inputs [format %.3f [expr {$low + $k * $step}]]
        }
    }
    return $inputs
}

# The deck's code parameter whose centred input equals x LSB above negative
# full scale
proc staircase::deck_code {x} {
    return [format %.3f [expr {$x - 0.5}]]
}

# Inputs dealt into runs of at most per_run, in order
proc staircase::runs {inputs} {
    variable per_run
    set runs {}
    for {set start 0} {$start < [llength $inputs]} {incr start $per_run} {
        lappend runs [lrange $inputs $start [expr {$start + $per_run - 1}]]
    }
    return $runs
}

# ----------------------------------------------------------------------------
# Transitions and widths
# ----------------------------------------------------------------------------

# Input in LSB above negative full scale of a differential input in volts
proc staircase::position {differential vref} {
    variable levels
    if {![string is double -strict $vref] || $vref <= 0} {
        error "reference '$vref' is not positive"
    }
    return [expr {($differential + $vref) * $levels / (2.0 * $vref)}]
}

# Pairs of input position and code, sorted by position. A record is
# instant, differential input, reference, ideal code, code.
proc staircase::points {records} {
    set points {}
    foreach record $records {
        if {[llength $record] != 5} {
            error "record '$record' is not instant, input, reference, ideal, code"
        }
        lassign $record instant differential vref ideal code
        if {![string is double -strict $differential] || ![string is integer -strict $code]} {
            error "record '$record' has no input or no integer code"
        }
        lappend points [list [position $differential $vref] $code]
    }
    if {[llength $points] < 2} {
        error "a staircase needs two inputs or more, not [llength $points]"
    }
    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] == [lindex $points [expr {$i - 1}] 0]} {
            error "input [lindex $points $i 0] LSB is given twice"
        }
    }
    return $points
}

# Transition into code k: midway between the last input that converts
# below k and the input above it. A transition that the staircase does not
# bracket is an error.
proc staircase::transition {points k} {
    set last -1
    for {set i 0} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 1] < $k} {
            set last $i
        }
    }
    if {$last < 0} {
        error "no input converts below code $k"
    }
    if {$last == [llength $points] - 1} {
        error "no input converts at or above code $k"
    }
    return [expr {([lindex $points $last 0] + [lindex $points [expr {$last + 1}] 0]) / 2.0}]
}

# Transitions and widths of the given codes, and the worst |DNL| with the
# code that sets it. Widths are in LSB, DNL is the width less one.
proc staircase::linearity {records codes} {
    if {[llength $codes] == 0} {
        error "no code to measure"
    }
    set points [points $records]
    set transitions [dict create]
    set widths [dict create]
    set worst -1
    set worst_code {}
    foreach k $codes {
        if {![string is integer -strict $k]} {
            error "code '$k' is not an integer"
        }
        foreach edge [list $k [expr {$k + 1}]] {
            if {![dict exists $transitions $edge]} {
                dict set transitions $edge [transition $points $edge]
            }
        }
        set width [expr {[dict get $transitions [expr {$k + 1}]] - [dict get $transitions $k]}]
        dict set widths $k $width
        if {abs($width - 1.0) > $worst} {
            set worst [expr {abs($width - 1.0)}]
            set worst_code $k
        }
    }
    set missing 0
    dict for {k width} $widths {
        if {$width <= 0} {
            incr missing
        }
    }
    return [dict create dnl_lsb $worst worst_code $worst_code missing_codes $missing \
        widths $widths transitions $transitions]
}
