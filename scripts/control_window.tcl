# ============================================================================
# control_window.tcl  reads the clock-to-output window of sar8_control
# ============================================================================

namespace eval control_window {}

# Returns a dict with min and max in ns. A missing file, a missing or
# repeated name, a value that is not a number or an empty window is an error.
proc control_window::read {path} {
    if {![file readable $path]} {
        error "control window: no file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set window [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*\.param\s+control_delay_(min|max)_ns\s*=\s*(\S+)\s*$} $line -> bound value]} {
            if {[regexp -nocase {control_delay} $line] && ![regexp {^\s*\*} $line]} {
                error "control window: line not understood: $line"
            }
            continue
        }
        if {![string is double -strict $value]} {
            error "control window: $bound is not a number: $value"
        }
        if {[dict exists $window $bound]} {
            error "control window: $bound given twice"
        }
        dict set window $bound $value
    }
    foreach bound {min max} {
        if {![dict exists $window $bound]} {
            error "control window: no $bound in $path"
        }
    }
    if {[dict get $window min] < 0 || [dict get $window max] <= [dict get $window min]} {
        error "control window: empty or negative window [dict get $window min] to [dict get $window max] ns"
    }
    return $window
}
