# ============================================================================
# trim_converter.tcl  trim code and offset of the whole converter
# ============================================================================

source [file join [file dirname [info script]] trim_search.tcl]
source [file join [file dirname [info script]] adc_runs.tcl]

namespace eval trim_converter {
    variable root         [file normalize [file join [file dirname [info script]] ..]]
    variable clock_hz     96e6
    variable start_ns     10
    variable common_v     0.6
    variable bisections   9
    variable read_before  0.2
    variable cells        {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}

    # The MSB decision is the comparator's own output, so the trim acts on
    # it as on the comparator alone.
    variable rising 1

    # Devices are silent in transient, so one b1 decision for each code
    # decides as well as many, and no noise is added. The search ends on two
    # neighbouring codes whose decisions differ, and the one with the
    # smaller offset is taken, as a count of half the decisions high with
    # noise would take it.

    # Offsets bisected after the code search: both SAR neighbours at the
    # trim condition, and the zero-trim code for the pre-trim offset.
    variable offsets {code_low offset_trim_low code_other offset_trim_other 16 offset_trim_zero}

    variable state {
        supply code weight level vd_mv half_input half_negative final margin
        decision runs unresolved incomplete bracket_failures low high step
        code_low code_other offset_trim_low offset_trim_other offset_trim_zero
        first_stop period stop_time
    }
    variable results {
        code_low code_other offset_trim_low offset_trim_other offset_trim_zero
        runs unresolved incomplete bracket_failures
    }
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

# Each decision is the b1 decision of a conversion started by a reset. The
# decision is read just before the rising edge that would register it, and
# the reset is asserted 0.1 ns later and released half a cycle after that
# edge, so cycles 0 and 1 sample for two whole cycles as in normal operation.
# One decision therefore takes three cycles.
proc trim_converter::read_time_ns {index} {
    variable clock_hz
    variable start_ns
    variable read_before
    set period_ns [expr {1e9 / $clock_hz}]
    return [expr {$start_ns + (2 + 3 * $index) * $period_ns - $read_before}]
}

proc trim_converter::period_ns {} {
    variable clock_hz
    return [expr {3e9 / $clock_hz}]
}

# Decisions of one search: five for the code, and each bisection with its
# two bracket checks.
proc trim_converter::decision_count {} {
    variable offsets
    variable bisections
    return [expr {5 + [llength $offsets] / 2 * ($bisections + 2)}]
}

proc trim_converter::reset_source {count} {
    variable clock_hz
    set half_ns [expr {0.5e9 / $clock_hz}]
    set lines [list "vrst     rst_n  0  pwl(" "+ 0 0 3n 0 3.1n \{vdd\}"]
    for {set index 0} {$index < $count} {incr index} {
        set fall [expr {[read_time_ns $index] + 0.1}]
        set rise [expr {$fall + 0.1 + $half_ns}]
        lappend lines [format "+ %.4fn {vdd} %.4fn 0 %.4fn 0 %.4fn {vdd}" \
            $fall [expr {$fall + 0.05}] $rise [expr {$rise + 0.05}]]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc trim_converter::surroundings {count process} {
    variable root
    variable clock_hz
    variable start_ns
    variable common_v
    return [join [list \
        ".param tclk    = {1/$clock_hz}" \
        ".param tstart  = ${start_ns}n" \
        ".param rsource = 500" \
        "" \
        {*}[adc_runs::logic_model $process] \
        "" \
        "* inputs shorted at the common mode, with vdiffp and vdiffn adding the" \
        "* differential input" \
        "vcommon  common  0  $common_v" \
        "vdiffp   src_p   common  dc 0" \
        "vdiffn   src_n   common  dc 0" \
        "rsrc_p   src_p   inp  {rsource}" \
        "rsrc_n   src_n   inn  {rsource}" \
        "" \
        "* reset before each decision" \
        [reset_source $count] \
        "" \
        "* trim pins, set by the search" \
        "vtrim0   trim_in0  0  dc 0" \
        "vtrim1   trim_in1  0  dc 0" \
        "vtrim2   trim_in2  0  dc 0" \
        "vtrim3   trim_in3  0  dc 0" \
        "vtrim4   trim_in4  0  dc 0" \
        "" \
        ".include \"[file join $root benches converter.inc]\"" \
        ".options klu"] \n]
}

# One decision: set the code and input, run to the next read time, and read
# the comparator output that the logic would register as b1. Each decision
# after the first resumes the same transient, because the logic's Icarus
# process cannot be started twice in one ngspice session.
proc trim_converter::decision {end_ns} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "let level = supply * (floor(code / [expr {1 << $bit}]) % 2)"
        lappend lines "alter vtrim$bit dc = \$&level"
    }
    lappend lines \
        "let half_input = vd_mv * 0.5e-3" \
        "let half_negative = -half_input" \
        "alter vdiffp dc = \$&half_input" \
        "alter vdiffn dc = \$&half_negative" \
        "let stop_time = first_stop + runs * period" \
        "delete all" \
        "stop when time > \$&stop_time" \
        "if runs eq 0" \
        "  tran 100p ${end_ns}n 0 40p" \
        "else" \
        "  resume" \
        "end" \
        "let final = length(time) - 1" \
        "let margin = v(decision)\[final\] - supply / 2" \
        "let decision = margin gt 0" \
        "let runs = runs + 1" \
        "if abs(margin) lt supply / 4" \
        "  let unresolved = unresolved + 1" \
        "end" \
        "if time\[final\] lt stop_time" \
        "  let incomplete = incomplete + 1" \
        "end" \
        "if time\[final\] gt stop_time + 0.1n" \
        "  let incomplete = incomplete + 1" \
        "end"
    return [join $lines \n]
}

proc trim_converter::control {vdd} {
    variable state
    variable results
    variable rising
    variable offsets
    variable bisections
    set count [decision_count]
    set end_ns [expr {[read_time_ns $count] + 1}]
    set lines [list ".control" "set num_threads=1" "setplot const"]
    foreach name $state {
        lappend lines "let $name = 0"
    }
    lappend lines \
        "let supply = $vdd" \
        "let first_stop = [read_time_ns 0]n" \
        "let period = [period_ns]n" \
        "save v(decision)" \
        [trim::search [list trim_converter::decision $end_ns] $rising $offsets $bisections] \
        [trim::echo_results $results] \
        ".endc"
    return [join $lines \n]
}

proc trim_converter::deck {header netlist cells top vdd process} {
    return [join [list \
        "* converter trim and pre-trim offset" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        $cells \
        ".include \"$top\"" \
        [surroundings [decision_count] $process] \
        [control $vdd] \
        ".end"] \n]
}

# ----------------------------------------------------------------------------
# Condition and sample
# ----------------------------------------------------------------------------

# A copy of a signoff header at another supply and temperature. A seed
# above zero also switches the kit's mismatch on with that seed, which
# makes the header that signoff writes for that sample of a row with
# samples. Every line to change must be there exactly once.
proc trim_converter::header {source target vdd temp {seed 0}} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set rules [list {^\.temp .*$} ".temp $temp" {^\.param vdd=.*$} ".param vdd=$vdd"]
    if {$seed > 0} {
        lappend rules {^\.param MC_MM_SWITCH=0\s*$} ".param MC_MM_SWITCH=1" \
            {^\.option seed=\S+\s*$} ".option seed=$seed"
    }
    foreach {pattern replacement} $rules {
        set count [regsub -all -line $pattern $text $replacement text]
        if {$count != 1} {
            error "header $source has $count lines matching '$pattern', one expected"
        }
    }
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

# ngspice in the folder, with the CPU time that /usr/bin/time reports where
# it is installed, or -1.
proc trim_converter::simulate {deck folder} {
    variable root
    set path [file join $folder trim.sp]
    set log [file join $folder trim.log]
    set times [file join $folder trim_cpu.txt]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    file delete [file join $folder cosim.vvp] $times
    file link -symbolic [file join $folder cosim.vvp] [file join $root build sar8_cosim.vvp]
    set command [list ngspice -b trim.sp]
    if {[file executable /usr/bin/time]} {
        set command [list /usr/bin/time -f {%U %S} -o trim_cpu.txt {*}$command]
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command >& trim.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $path: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set seconds -1
    if {[file readable $times]} {
        set handle [open $times]
        set last [lindex [split [string trim [read $handle]] \n] end]
        close $handle
        if {[llength $last] == 2} {
            set seconds [expr {[lindex $last 0] + [lindex $last 1]}]
        }
    }
    return [list $text $seconds]
}

proc trim_converter::figures {results} {
    variable rising
    trim::check_runs $results
    lassign [trim::choice $results $rising] code other
    dict with results {}
    set offset [expr {$other ? $offset_trim_other : $offset_trim_low}]
    return [dict create \
        trim_code                 $code \
        pretrim_offset_mv         [format %.3f [expr {abs($offset_trim_zero)}]] \
        pretrim_offset_signed_mv  [format %.3f $offset_trim_zero] \
        offset_mv                 [format %.3f [expr {abs($offset)}]] \
        offset_signed_mv          [format %.3f $offset] \
        strength_mv               [format %.3f [expr {abs($offset_trim_low - $offset_trim_other)}]] \
        unresolved_decisions      [expr {int($unresolved)}] \
        decisions                 [expr {int($runs)}]]
}

# Trim at the trim condition on the process, passives and mismatch of the
# header. process (ss, tt or ff) sets the logic's register delay, top holds
# sar8_analog, and seed selects a mismatch sample of a nominal header.
proc trim_converter::run {header netlist library folder process {seed 0} {top ""}} {
    variable root
    variable cells
    if {$top eq ""} {
        set top [file join $root spice sar8_analog.spice]
    }
    foreach path [list $header $netlist $library $top] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set condition [file join $folder trim_header.spice]
    header $header $condition $trim::trim_vdd $trim::trim_temp $seed
    set deck [deck $condition $netlist [kit::cells $library $cells] $top $trim::trim_vdd $process]
    lassign [simulate $deck $folder] text seconds
    variable results
    set figures [figures [trim::parse $text $results]]
    dict set figures cpu_s [format %.1f $seconds]
    return $figures
}
