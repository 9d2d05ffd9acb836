# ============================================================================
# test_decision_capture.tcl  decision enters exactly one flip-flop
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Cells that read the given net after a generic synthesis, as name and type.
proc readers {source net} {
    set script [join [list \
        "read_slang $source" \
        "synth -top sar8_control" \
        "dump w:$net %co1 c:* %i"] "; "]
    set output [exec yosys -p $script 2>@1]
    set cells {}
    foreach line [split $output \n] {
        if {[regexp {^\s*cell (\S+) (\S+)} $line -> type name]} {
            lappend cells [list $name $type]
        }
    }
    return $cells
}

test decision-one-flop "decision feeds one flip-flop and nothing else" -body {
    set cells [readers [file join $root rtl sar8_control.sv] decision]
    list [llength $cells] [string match {$_DFF*} [lindex $cells 0 1]]
} -result {1 1}

test decision-two-readers "a copy of the logic that reads decision twice is seen" -body {
    set scratch [makeDirectory decision_scratch]
    set handle [open [file join $root rtl sar8_control.sv] r]
    set text [read $handle]
    close $handle
    regsub {assign word = decision_q \?} $text {assign word = decision ?} text
    set copy [file join $scratch twice.sv]
    set handle [open $copy w]
    puts $handle $text
    close $handle
    expr {[llength [readers $copy decision]] > 1}
} -result 1

test decision-missing-source "a missing source fails" -body {
    readers /nonexistent/sar8_control.sv decision
} -returnCodes error -match glob -result "*"

cleanupTests
