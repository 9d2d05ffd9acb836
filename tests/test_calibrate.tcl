# ============================================================================
# test_calibrate.tcl  trim table steps of the lane calibration
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout calibrate_lanes.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) < $tolerance}]
}

proc uniform {value} {
    set table [dict create]
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            dict set table $side,$k $value
        }
    }
    return $table
}

# Weights of a linear array: 18 fF a unit, plus slope times trim, plus extra
proc linear {table slope extra} {
    set weights [dict create]
    dict for {key trim} $table {
        set units [lindex $ratio::units [lindex [split $key ,] 1]]
        set weight [expr {18.0 * $units + $slope * $trim}]
        if {[dict exists $extra $key]} {
            set weight [expr {$weight + [dict get $extra $key]}]
        }
        dict set weights $key $weight
    }
    return $weights
}

set script "set unit 2.68\n\n# trims\narray set trim {\n}\n\nset lane 0\n"

# ----------------------------------------------------------------------------
# Table text
# ----------------------------------------------------------------------------

test calibrate-round-trip "a written table reads back, the text around it kept" -body {
    set table [uniform 1.0]
    dict set table n,14 9.78
    dict set table p,10 30.38
    set text [calibrate::write_table $script $table]
    list [dict get [calibrate::read_table $text] n,14] [dict get [calibrate::read_table $text] p,10] \
        [string match "set unit 2.68\n\n# trims\narray set trim \{\n    p,0 *" $text] \
        [string match "*\n\}\n\nset lane 0\n" $text]
} -result {9.78 30.38 1 1}

test calibrate-format "entries are aligned four to a line" -body {
    set table [uniform 0.0]
    dict set table n,14 9.78
    lindex [split [calibrate::format_table $table] \n] 8
} -result "    n,12    0.00  n,13    0.00  n,14    9.78  n,15    0.00"

test calibrate-garbled "a garbled trim fails" -body {
    set text [calibrate::write_table $script [uniform 1.0]]
    catch {calibrate::read_table [string map {"p,3     1.00" "p,3     1.0x"} $text]}
} -result 1

test calibrate-missing "a missing section fails" -body {
    set text [calibrate::write_table $script [uniform 1.0]]
    list [catch {calibrate::read_table [string map {"n,15    1.00" ""} $text]} message] $message
} -result {1 {no trim of n,15}}

test calibrate-no-table "a script without a table fails" -body {
    list [catch {calibrate::read_table "set unit 2.68\n"}] [catch {calibrate::write_table "set unit 2.68\n" [uniform 0.0]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

test calibrate-step-exact "on the true slope one step levels every section" -body {
    set table [uniform 5.0]
    set weights [linear $table 0.2 {p,4 0.6 n,9 -0.4 p,2 0.1}]
    set slopes [dict map {key value} $table {expr {0.2}}]
    set next [calibrate::step $table $weights $slopes]
    lassign [calibrate::worst [linear $next 0.2 {p,4 0.6 n,9 -0.4 p,2 0.1}]] error
    list [near $error 0 1e-9] [near [dict get $next p,4] 0.0 1e-9] [near [dict get $next n,9] 14.0 1e-9]
} -result {1 1 1}

test calibrate-step-least "the section with the least trim sets the level without its trim, in either order" -body {
    set results {}
    foreach order {{p,0 p,1} {p,1 p,0}} {
        set table [dict create]
        foreach key $order {
            dict set table $key 0.5
        }
        dict for {key value} [uniform 10.0] {
            if {![dict exists $table $key]} {
                dict set table $key $value
            }
        }
        set weights [linear $table 0.25 {p,0 0.4 p,1 0.8}]
        set next [calibrate::step $table $weights [dict map {key value} $table {expr {0.25}}]]
        lappend results [format %.2f [dict get $next p,1]] [format %.2f [dict get $next p,0]]
    }
    set results
} -result {0.00 1.60 0.00 1.60}

test calibrate-step-floor "a trim is never negative" -body {
    set table [uniform 1.0]
    set weights [linear $table 0.2 {n,3 5.0}]
    dict set table p,0 0.0
    set weights [linear $table 0.2 {n,3 5.0 p,0 -0.2}]
    dict get [calibrate::step $table $weights [dict map {key value} $table {expr {0.2}}]] n,3
} -result 0.0

test calibrate-slopes "a slope follows the measured one halfway, and stays where the trim held" -body {
    set before [uniform 10.0]
    set after [dict replace $before p,5 12.0]
    set slopes [dict map {key value} $before {expr {0.25}}]
    set next [calibrate::slopes $slopes [list $before [linear $before 0.35 {}]] \
        [list $after [linear $after 0.35 {}]]]
    list [format %.3f [dict get $next p,5]] [format %.3f [dict get $next n,5]]
} -result {0.300 0.250}

test calibrate-worst "the worst error names its section" -body {
    set weights [linear [uniform 0.0] 0.0 {n,12 0.018}]
    lassign [calibrate::worst $weights] error key
    list [near $error [expr {100 * (18.018 / (18.0 + 0.018 / 64) - 1)}] 1e-9] $key
} -result {1 n,12}

test calibrate-missing-log "a ratio log without its end fails" -body {
    catch {calibrate::weights "RESULT fine tp0 70.0\n"}
} -result 1

cleanupTests
