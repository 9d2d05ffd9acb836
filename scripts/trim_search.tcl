# ============================================================================
# trim_search.tcl  comparator trim code and offset search
# ============================================================================

source [file join [file dirname [info script]] kit_cells.tcl]

namespace eval trim {
    variable trim_vdd        1.8
    variable trim_temp       27
    variable zero_code       16
    variable range_mv        64
    variable bisections      12
    variable resolution_mv   0.05
    variable decision_stop   6e-9

    # Raising the code adds capacitance on dp, which slows dp like a
    # higher inp does, so more decisions come out high.
    variable ones_rise_with_code 1

    # Vectors that the control block keeps across analyses. They are made
    # in the const plot before the first analysis, because a vector made
    # while a tran plot is current vanishes with that plot.
    variable state {
        supply code weight level vd_mv half_input half_negative final margin
        decision runs unresolved incomplete bracket_failures low high step
        bias_now bias_trim bias_corner code_low code_other
        offset_trim_low offset_trim_other offset_corner_low
        offset_corner_other offset_corner_zero
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The comparator with its fine-phase source, clock driver and logic load.
# Inputs are shorted at 0.5 V, and vdiffp and vdiffn add the differential
# input. The comparator has its own supply so that its bias current can be
# read in the reset phase.
proc trim::surroundings {} {
    return {
* supplies
Vsupply   vdd       0 {vdd}
Vlogic    vdd_logic 0 {vdd}
Vref      vref      0 {vref}

* clock driver
Vclk      clk_source 0 PULSE(0 {vdd} 1n 100p 100p 10n 20n)
Rclk      clk_source clk_driver 50
Xclock    clk_driver 0 0 vdd_logic vdd_logic comp_clk sky130_fd_sc_hd__buf_2

* common mode and differential input
Vcommon   common     0      0.5
Vdiffp    inp_source common DC 0
Vdiffn    inn_source common DC 0

* switch resistance
Xrp       inp_source inp 0 sky130_fd_pr__res_high_po W=0.69 L=5
Xrn       inn_source inn 0 sky130_fd_pr__res_high_po W=0.69 L=5

* two 16 fF units per side
Xcp1      inp 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcp2      inp 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcn1      inn 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcn2      inn 0 sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1

* wire load, est.
Cwp       inp 0 15f
Cwn       inn 0 15f

* trim pins
Vtrim0    trim0 0 DC 0
Vtrim1    trim1 0 DC 0
Vtrim2    trim2 0 DC 0
Vtrim3    trim3 0 DC 0
Vtrim4    trim4 0 DC 0

* The output latch would otherwise start metastable and add its own
* current to the reset-phase reading of the bias.
.nodeset v(out)=0

* comparator and logic load
Xdut      inp inn comp_clk trim0 trim1 trim2 trim3 trim4 vref out out_b vdd 0 comparator
Xload_p   out   0 0 vdd_logic vdd_logic decision   sky130_fd_sc_hd__buf_1
Xload_n   out_b 0 0 vdd_logic vdd_logic decision_b sky130_fd_sc_hd__buf_1
}
}

# ----------------------------------------------------------------------------
# Control blocks
# ----------------------------------------------------------------------------

# One decision at the present code and vd_mv. The first point of the
# transient is the reset-phase operating point, where only the bias flows.
proc trim::decide {} {
    variable decision_stop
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
        "tran 10p $decision_stop" \
        "let final = length(time) - 1" \
        "let margin = v(out)\[final\] - v(out_b)\[final\]" \
        "let decision = margin gt 0" \
        "let bias_now = -i(vsupply)\[0\] * 1e6" \
        "let runs = runs + 1" \
        "if abs(margin) lt supply / 2" \
        "  let unresolved = unresolved + 1" \
        "end" \
        "if time\[final\] lt [expr {$decision_stop * 0.999}]" \
        "  let incomplete = incomplete + 1" \
        "end" \
        "destroy all"
    return [join $lines \n]
}

# Successive approximation of the code toward half of the decisions high,
# with shorted inputs. It leaves code_low at the highest code whose
# decision is low, so code_low + 1 is the lowest code whose decision is high.
proc trim::code_search {} {
    variable ones_rise_with_code
    set too_many [expr {$ones_rise_with_code ? 1 : 0}]
    return [join [list \
        "let code = 0" \
        "let weight = 16" \
        "let vd_mv = 0" \
        "while weight ge 1" \
        "  let code = code + weight" \
        [decide] \
        "  if decision eq $too_many" \
        "    let code = code - weight" \
        "  end" \
        "  let weight = floor(weight / 2)" \
        "end" \
        "let code_low = code"] \n]
}

# Input-referred offset at one code, by bisection of the differential input
# between -range_mv and +range_mv. Both ends are checked first, and a miss
# there is counted in bracket_failures.
proc trim::offset_search {code_expression target} {
    variable range_mv
    variable bisections
    return [join [list \
        "let code = $code_expression" \
        "let low = -$range_mv" \
        "let high = $range_mv" \
        "let vd_mv = low" \
        [decide] \
        "if decision ne 0" \
        "  let bracket_failures = bracket_failures + 1" \
        "end" \
        "let vd_mv = high" \
        [decide] \
        "if decision ne 1" \
        "  let bracket_failures = bracket_failures + 1" \
        "end" \
        "let step = 0" \
        "while step lt $bisections" \
        "  let vd_mv = (low + high) / 2" \
        [decide] \
        "  if decision eq 1" \
        "    let high = vd_mv" \
        "  else" \
        "    let low = vd_mv" \
        "  end" \
        "  let step = step + 1" \
        "end" \
        "let $target = (low + high) / 2"] \n]
}

# Supply and temperature of one condition. alterparam and reset keep the
# mismatch sample, and reset also drops the saved vectors.
proc trim::condition {vdd temp} {
    return [join [list \
        "alterparam vdd = $vdd" \
        "reset" \
        "option temp = $temp" \
        "save v(out) v(out_b) i(vsupply)" \
        "let supply = $vdd"] \n]
}

proc trim::control {corner_vdd corner_temp} {
    variable state
    variable trim_vdd
    variable trim_temp
    variable zero_code
    set lines [list ".control" "set num_threads=1" "setplot const"]
    foreach name $state {
        lappend lines "let $name = 0"
    }

    # trim condition
    lappend lines \
        [condition $trim_vdd $trim_temp] \
        [code_search] \
        "let bias_trim = bias_now" \
        "let code_other = code_low + 1 - 2 * (code_low ge 31)" \
        [offset_search code_low offset_trim_low] \
        [offset_search code_other offset_trim_other]

    # corner condition
    lappend lines \
        [condition $corner_vdd $corner_temp] \
        [offset_search code_low offset_corner_low] \
        "let bias_corner = bias_now" \
        [offset_search code_other offset_corner_other] \
        [offset_search $zero_code offset_corner_zero]

    # results
    foreach name {
        code_low code_other offset_trim_low offset_trim_other offset_corner_low
        offset_corner_other offset_corner_zero bias_trim bias_corner runs
        unresolved incomplete bracket_failures
    } {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines "echo \"RESULT end 1\"" ".endc"
    return [join $lines \n]
}

proc trim::deck {header netlist cells corner_vdd corner_temp} {
    return [join [list \
        "* comparator trim and offset" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        $cells \
        [surroundings] \
        [control $corner_vdd $corner_temp] \
        ".end"] \n]
}

# ----------------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------------

proc trim::simulate {deck folder} {
    set path [file join $folder trim.sp]
    set log [file join $folder trim.log]
    set file [open $path w]
    puts $file $deck
    close $file
    if {[catch {exec ngspice -b $path >& $log} message]} {
        error "ngspice failed on $path: $message"
    }
    set file [open $log]
    set text [read $file]
    close $file
    return $text
}

# The RESULT lines of a log, checked for ngspice errors, a missing end
# marker, and names that are missing, repeated or not numbers.
proc trim::parse {text} {
    set names {
        code_low code_other offset_trim_low offset_trim_other offset_corner_low
        offset_corner_other offset_corner_zero bias_trim bias_corner runs
        unresolved incomplete bracket_failures end
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|error:|Fatal)|Timestep too small|simulation\(s\) aborted|no such vector|not found} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set results [dict create]
    foreach line [split $text \n] {
        if {![regexp {^RESULT (\S+) ?(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $results $name]} {
            error "result $name given twice"
        }
        if {![string is double -strict $value]} {
            error "result $name is not a number: '$value'"
        }
        dict set results $name $value
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            error "result $name is missing"
        }
    }
    return $results
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The code is the one of the two SAR neighbours with the smaller offset at
# the trim condition, as a count of half the decisions high would pick it.
proc trim::figures {results corner_temp} {
    variable trim_temp
    variable range_mv
    variable resolution_mv
    dict with results {}

    if {$runs < 1} {
        error "no decision was simulated"
    }
    if {$incomplete > 0} {
        error "$incomplete transients stopped early"
    }
    if {$bracket_failures > 0} {
        error "offset outside +-$range_mv mV in $bracket_failures searches"
    }
    if {$code_low < 0 || $code_low > 31 || $code_low != int($code_low)} {
        error "trim code $code_low out of range"
    }

    # Each SAR neighbour must lie on its own side of zero offset. At an end
    # of the code range the outer code may lie beyond zero, and its offset
    # is then reported as it is.
    set tolerance $resolution_mv
    set low_wrong [expr {$code_low > 0 && $offset_trim_low < -$tolerance}]
    set other_wrong [expr {$code_low < 31 && $offset_trim_other > $tolerance}]
    if {$low_wrong || $other_wrong} {
        error "trim search did not converge: offset $offset_trim_low mV at code\
            $code_low and $offset_trim_other mV at code $code_other"
    }

    if {abs($corner_temp - $trim_temp) > 10 && abs($bias_corner - $bias_trim) < 0.01 * abs($bias_trim)} {
        error "bias current $bias_trim uA did not change with temperature"
    }

    if {abs($offset_trim_other) < abs($offset_trim_low)} {
        set code $code_other
        set corner_offset $offset_corner_other
    } else {
        set code $code_low
        set corner_offset $offset_corner_low
    }

    set strength_trim [expr {abs($offset_trim_low - $offset_trim_other)}]
    set strength_corner [expr {abs($offset_corner_low - $offset_corner_other)}]
    if {$strength_trim <= 0} {
        error "trim strength is zero"
    }
    return [dict create \
        offset_mv              [format %.3f [expr {abs($corner_offset)}]] \
        offset_signed_mv       [format %.3f $corner_offset] \
        pretrim_offset_mv      [format %.3f [expr {abs($offset_corner_zero)}]] \
        trim_code              [expr {int($code)}] \
        strength_trim_mv       [format %.3f $strength_trim] \
        strength_corner_mv     [format %.3f $strength_corner] \
        strength_change_pct    [format %.1f [expr {100.0 * ($strength_corner / $strength_trim - 1)}]] \
        bias_trim_ua           [format %.3f $bias_trim] \
        bias_corner_ua         [format %.3f $bias_corner] \
        unresolved_decisions   [expr {int($unresolved)}] \
        decisions              [expr {int($runs)}]]
}

proc trim::run {header netlist library folder corner_vdd corner_temp} {
    set cells [kit::cells $library {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2}]
    set deck [deck $header $netlist $cells $corner_vdd $corner_temp]
    return [figures [parse [simulate $deck $folder]] $corner_temp]
}
