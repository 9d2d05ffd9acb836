# ============================================================================
# test_decision_capture.tcl  decision reaches the outputs through registers
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Output ports that a net reaches through logic alone, after a generic
# synthesis; flip-flops end the search.
proc combinational_reach {source net} {
    package require json
    set netlist [file join [makeDirectory decision_json] [file rootname [file tail $source]].json]
    exec yosys -q -p "read_slang $source; synth -top sar8_control; write_json $netlist" 2>@1
    set handle [open $netlist r]
    set module [dict get [json::json2dict [read $handle]] modules sar8_control]
    close $handle

    set ports [dict get $module ports]
    set start [dict get $ports $net bits]
    set readers [dict create]
    dict for {name cell} [dict get $module cells] {
        if {[string match {$_*DFF*} [dict get $cell type]]} {
            continue
        }
        dict for {pin bits} [dict get $cell connections] {
            if {[dict get $cell port_directions $pin] ne "input"} {
                continue
            }
            foreach bit $bits {
                dict lappend readers $bit $name
            }
        }
    }

    set seen $start
    set queue $start
    while {[llength $queue] > 0} {
        set queue [lassign $queue bit]
        if {![dict exists $readers $bit]} {
            continue
        }
        foreach name [dict get $readers $bit] {
            set cell [dict get $module cells $name]
            dict for {pin bits} [dict get $cell connections] {
                if {[dict get $cell port_directions $pin] eq "output"} {
                    foreach out $bits {
                        if {$out ni $seen} {
                            lappend seen $out
                            lappend queue $out
                        }
                    }
                }
            }
        }
    }

    set reached {}
    dict for {name port} $ports {
        if {[dict get $port direction] eq "output"} {
            foreach bit [dict get $port bits] {
                if {$bit in $seen} {
                    lappend reached $name
                    break
                }
            }
        }
    }
    return $reached
}

test decision-registered "decision reaches every output through a flip-flop" -body {
    combinational_reach [file join $root rtl sar8_control.sv] decision
} -result {}

test decision-through "a copy whose outputs follow decision through logic is seen" -body {
    set scratch [makeDirectory decision_scratch]
    set handle [open [file join $root rtl sar8_control.sv] r]
    set text [read $handle]
    close $handle
    set count [regsub {assign word = word_change \^ RESET_WORD;} $text \
                   {assign word = word_change ^ RESET_WORD ^ {56{decision}};} text]
    set copy [file join $scratch through.sv]
    set handle [open $copy w]
    puts $handle $text
    close $handle
    list $count [expr {[llength [combinational_reach $copy decision]] > 10}]
} -result {1 1}

test decision-missing-source "a missing source fails" -body {
    combinational_reach /nonexistent/sar8_control.sv decision
} -returnCodes error -match glob -result "*"

cleanupTests
