# ============================================================================
# test_control.tcl  tests of sar8_control, its table and d_cosim wrapper
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set rtl     [file join $root rtl sar8_control.sv]
set cosim   [file join $root rtl sar8_cosim.sv]
set table   [file join $root scripts fine_table.tcl]
set bench   [file join $root tests tb_control.sv]
set model   [file join $root model sar8_model.sv]
set params  [file join $root tests cases model_ideal.params]
set smoke   [file join $root tests cases cosim_smoke.sp]

# ngspice lowers the case of the vvp path, so the scratch folder stays in /tmp
set scratch [file join /tmp sar8_control_[pid]]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs a command and returns its exit status and its output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The summary line of the testbench; a run without one is an error
proc bench_summary {output} {
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        error "no summary line in:\n$output"
    }
    return [list $passed $failed]
}

proc run_bench {name source} {
    global bench model params scratch
    set vvp [file join $scratch $name.vvp]
    lassign [run iverilog -g2012 -o $vvp $bench $source $model] status output
    if {$status} {
        error "compile failed:\n$output"
    }
    lassign [run vvp -n $vvp +params=$params +noise=0] status output
    return [bench_summary $output]
}

# Figures printed as "name = value"; a missing or empty value is an error
proc read_figures {output names} {
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
            error "figure $name missing or not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Fine selection table
# ----------------------------------------------------------------------------

test table-held {the table in the RTL is the searched one and holds on every path} -body {
    lassign [run tclsh $table check $rtl] status output
    list $status [regexp {16 paths checked} $output]
} -result {0 1}

test table-altered {a table with one entry changed fails} -body {
    set text [read_file $rtl]
    set count [regsub {5'b11_111: fine_sections = 8'b[01_]+;} $text \
                   "5'b11_111: fine_sections = 8'b1010_1010;" altered]
    write_file [file join $scratch altered.sv] $altered
    lassign [run tclsh $table check [file join $scratch altered.sv]] status output
    list $count [expr {$status != 0}] [regexp {11_111} $output]
} -result {1 1 1}

test table-swapped {two entries of one step swapped fail} -body {
    set text [read_file $rtl]
    regsub {5'b10_010: fine_sections = 8'b[01_]+;} $text "5'b10_010: fine_sections = 8'b0000_1000;" swapped
    regsub {5'b10_100: fine_sections = 8'b[01_]+;} $swapped "5'b10_100: fine_sections = 8'b0000_0100;" swapped
    write_file [file join $scratch swapped.sv] $swapped
    lassign [run tclsh $table check [file join $scratch swapped.sv]] status output
    expr {$status != 0}
} -result 1

test table-missing {a missing file fails} -body {
    lassign [run tclsh $table check [file join $scratch none.sv]] status output
    expr {$status != 0}
} -result 1

test table-empty {a file without a table fails} -body {
    write_file [file join $scratch empty.sv] "module empty; endmodule\n"
    lassign [run tclsh $table check [file join $scratch empty.sv]] status output
    expr {$status != 0}
} -result 1

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

test bench-summary-garbled {a run without a summary line is an error} -body {
    bench_summary "31000 passed"
} -returnCodes error -match glob -result {no summary line*}

test bench-rtl {every code centre, random inputs, the control word in every cycle and reset} -body {
    lassign [run_bench rtl $rtl] passed failed
    list [expr {$passed > 30000}] $failed
} -result {1 0}

# The same bench on a copy whose SCA1 selection follows the wrong history
test bench-fault {the bench fails on a wrong SCA1 selection} -body {
    set text [read_file $rtl]
    set count [regsub {~toward_b & history} $text {toward_b \& history} faulty]
    write_file [file join $scratch faulty.sv] $faulty
    lassign [run_bench faulty [file join $scratch faulty.sv]] passed failed
    list $count [expr {$failed > 100}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Reset testbench
# ----------------------------------------------------------------------------

source [file join $root scripts logic_measure.tcl]

proc run_reset {name source} {
    global root scratch
    set vvp [file join $scratch $name.vvp]
    lassign [run iverilog -g2012 -o $vvp [file join $root tests tb_reset.sv] $source] status output
    if {$status} {
        error "compile failed:\n$output"
    }
    lassign [run vvp -n $vvp] status output
    return [logic_measure::reset_unknowns $output]
}

test reset-rtl {no output is unknown once reset is asserted} -body {
    run_reset reset_rtl $rtl
} -result 0

# The same testbench on a copy whose code register has no reset value
test reset-fault {the reset testbench counts an output register left without reset} -body {
    set text [read_file $rtl]
    set count [regsub {\n\s*code\s*<= 8'h00;} $text "" faulty]
    write_file [file join $scratch no_reset.sv] $faulty
    list $count [expr {[run_reset reset_fault [file join $scratch no_reset.sv]] > 0}]
} -result {1 1}

# ----------------------------------------------------------------------------
# d_cosim wrapper
# ----------------------------------------------------------------------------

set smoke_names {
    reset_control reset_sec reset_dp reset_dn late_control late_sec late_dp late_dn
    delay_ns valid_1_ns valid_width_ns code
}

test smoke-figures-garbled {an empty figure is an error} -body {
    read_figures "code = \ndelay_ns = 1.85\n" {code delay_ns}
} -returnCodes error -result {figure code missing or not a number}

test smoke-cosim {bit order, reset, cycles and delay through d_cosim} -body {
    set vvp [file join $scratch sar8_cosim.vvp]
    lassign [run iverilog -g2012 -o $vvp $rtl $cosim] status output
    if {$status} {
        error "compile failed:\n$output"
    }
    set deck [string map [list {$ROOT/build/sar8_cosim.vvp} $vvp] [read_file $smoke]]
    write_file [file join $scratch smoke.sp] $deck
    lassign [run ngspice -b [file join $scratch smoke.sp]] status output
    set figures [read_figures $output $smoke_names]

    # Words: reset is cycle 0, then cycle 11 of 1011 0010 with b4 = 1
    set words {}
    foreach name {reset_control reset_sec reset_dp reset_dn late_control late_sec late_dp late_dn code} {
        lappend words [format %x [expr {round([dict get $figures $name])}]]
    }
    set delay [dict get $figures delay_ns]
    set valid [dict get $figures valid_1_ns]
    set width [dict get $figures valid_width_ns]
    list $status $words [expr {$delay > 1.80 && $delay < 1.90}] \
        [expr {abs($valid - 156.0 - $delay) < 0.1}] [expr {abs($width - 10.4) < 0.05}]
} -result {0 {ec ffff 5555 5555 b 141f f373 c4c b2} 1 1 1}

# ----------------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
