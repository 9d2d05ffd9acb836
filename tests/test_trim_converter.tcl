# ============================================================================
# test_trim_converter.tcl  converter trim against a behavioural MSB decision
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim_converter.tcl]

set cases   [file join $root tests cases]
set top     [file join $cases behavioural_converter.spice]
set library [file join $cases behavioural_cells.spice]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Last bracket of a bisection over +-64 mV
set bracket_mv [expr {2 * $trim::range_mv / double(1 << $trim_converter::bisections)}]

# Offset in mV of the stand-in at the trim condition, 27 C
proc model_offset {model code} {
    dict with model {}
    return [expr {$offset_mv - ($code - 16) * $strength_mv}]
}

# Code and offsets that the search must find, worked out from the model
proc expected {model rising} {
    set low 0
    for {set code 0} {$code < 32} {incr code} {
        set high [expr {[model_offset $model $code] < 0}]
        if {$high != $rising} {
            set low $code
        }
    }
    set other [expr {$low < 31 ? $low + 1 : 30}]
    set chosen $low
    if {abs([model_offset $model $other]) < abs([model_offset $model $low])} {
        set chosen $other
    }
    return [dict create trim_code $chosen offset_signed_mv [model_offset $model $chosen] \
        pretrim_offset_signed_mv [model_offset $model 16]]
}

# A stand-in header at 1.62 V and 85 C, which the trim must move to its own
# condition, with the model's parameters.
proc write_header {folder model {lines {}}} {
    set path [file join $folder header.spice]
    set handle [open $path w]
    puts $handle "* stand-in header"
    puts $handle ".param MC_MM_SWITCH=0"
    puts $handle ".option seed=1 "
    puts $handle ".temp 85"
    puts $handle ".param vdd=1.62"
    puts $handle ".param vref=1.2"
    dict for {name value} $model {
        puts $handle ".param $name=$value"
    }
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    return $path
}

proc run_model {model {rising 1}} {
    global top library
    set folder [makeDirectory converter_[clock clicks]]
    set header [write_header $folder $model]
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    puts $handle "* no cells"
    close $handle
    set saved $trim_converter::rising
    set trim_converter::rising $rising
    set failed [catch {trim_converter::run $header $netlist $library $folder tt 0 $top} result options]
    set trim_converter::rising $saved
    return -options $options $result
}

# Differences from the expected figures, the offsets within half the last
# bracket
proc check {found model rising} {
    global bracket_mv
    set wanted [expected $model $rising]
    set wrong {}
    if {[dict get $found trim_code] != [dict get $wanted trim_code]} {
        lappend wrong "trim_code [dict get $found trim_code] not [dict get $wanted trim_code]"
    }
    foreach name {offset_signed_mv pretrim_offset_signed_mv} {
        if {abs([dict get $found $name] - [dict get $wanted $name]) > $bracket_mv / 2 + 1e-6} {
            lappend wrong "$name [dict get $found $name] not [dict get $wanted $name]"
        }
    }
    return $wrong
}

# The offset moves by 0.1 mV/K, so a trim at the header's 85 C would be
# about 5.8 mV away.
set positive [dict create offset_mv 7.3 offset_tc 0.1 strength_mv 1.9]
set negative [dict create offset_mv -11.1 offset_tc 0.1 strength_mv 2.3]

# ----------------------------------------------------------------------------
# Searches on the stand-in
# ----------------------------------------------------------------------------

test converter-positive {positive offset, code above zero trim} -body {
    set found [run_model $positive]
    list [dict get $found trim_code] [check $found $positive 1]
} -result {20 {}}

test converter-negative {negative offset, code below zero trim} -body {
    set found [run_model $negative]
    list [dict get $found trim_code] [check $found $negative 1]
} -result {11 {}}

test converter-bottom {offset beyond the bottom of the trim range} -body {
    set model [dict replace $negative offset_mv -45]
    set found [run_model $model]
    list [dict get $found trim_code] [check $found $model 1]
} -result {0 {}}

test converter-top {offset beyond the top of the trim range} -body {
    set model [dict replace $positive offset_mv 45]
    set found [run_model $model]
    list [dict get $found trim_code] [check $found $model 1]
} -result {31 {}}

test converter-falling {a trim that lowers the decisions, searched as falling} -body {
    set model [dict replace $positive strength_mv -1.9]
    set found [run_model $model 0]
    list [dict get $found trim_code] [check $found $model 0]
} -result {12 {}}

test converter-falling-wrong-way {the same searched as rising fails} -body {
    run_model [dict replace $positive strength_mv -1.9] 1
} -returnCodes error -match glob -result {trim acts against the search direction*}

test converter-decisions {every decision of the search is simulated and resolved} -body {
    set found [run_model $positive]
    list [dict get $found decisions] [dict get $found unresolved_decisions]
} -result [list [trim_converter::decision_count] 0]

test converter-missing-top {a missing converter netlist fails} -body {
    global library
    set folder [makeDirectory converter_missing]
    set header [write_header $folder $positive]
    trim_converter::run $header $header $library $folder tt 0 [file join $folder none.spice]
} -returnCodes error -match glob -result {cannot read*}

# ----------------------------------------------------------------------------
# Header of the trim condition and sample
# ----------------------------------------------------------------------------

proc header_text {folder lines seed} {
    set source [write_header $folder {} $lines]
    set target [file join $folder trim_header.spice]
    trim_converter::header $source $target 1.8 27 $seed
    set handle [open $target]
    set text [read $handle]
    close $handle
    return $text
}

test header-condition {supply and temperature move to the trim condition} -body {
    set text [header_text [makeDirectory header_condition] {} 0]
    list [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=1.8$} $text] \
        [regexp -line {^\.temp 85} $text] [regexp -line {^\.param MC_MM_SWITCH=0} $text]
} -result {1 1 0 1}

test header-sample {a sample switches mismatch on with its seed} -body {
    set text [header_text [makeDirectory header_sample] {} 3]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=3$} $text] \
        [regexp -line {^\.option seed=1} $text]
} -result {1 1 0}

test header-twice {a second temperature line fails} -body {
    header_text [makeDirectory header_twice] [list {.temp 40}] 0
} -returnCodes error -match glob -result {header * has 2 lines matching*}

test header-drawn {a sample asked for on a sampled header fails} -body {
    set folder [makeDirectory header_drawn]
    set source [write_header $folder {}]
    set handle [open $source]
    set text [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} [read $handle]]
    close $handle
    set handle [open $source w]
    puts $handle $text
    close $handle
    trim_converter::header $source [file join $folder out.spice] 1.8 27 2
} -returnCodes error -match glob -result {header * has 0 lines matching*MC_MM_SWITCH*}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc sample_results {} {
    return [dict create code_low 19 code_other 20 offset_trim_low 1.6 offset_trim_other -0.3 \
        offset_trim_zero 7.3 runs 38 unresolved 0 incomplete 0 bracket_failures 0]
}

test figures-choice {the neighbour nearer zero and the signed offsets} -body {
    set found [trim_converter::figures [sample_results]]
    list [dict get $found trim_code] [dict get $found offset_signed_mv] \
        [dict get $found pretrim_offset_signed_mv] [dict get $found strength_mv]
} -result {20 -0.300 7.300 1.900}

test figures-choice-swapped {the same with the neighbours swapped} -body {
    set found [trim_converter::figures [dict replace [sample_results] offset_trim_low 0.3 offset_trim_other -1.6]]
    list [dict get $found trim_code] [dict get $found offset_signed_mv]
} -result {19 0.300}

test figures-negative-pretrim {a negative pre-trim offset keeps its sign} -body {
    set found [trim_converter::figures [dict replace [sample_results] code_low 11 code_other 12 offset_trim_zero -11.1]]
    list [dict get $found pretrim_offset_mv] [dict get $found pretrim_offset_signed_mv]
} -result {11.100 -11.100}

test figures-incomplete {a pause missed fails} -body {
    trim_converter::figures [dict replace [sample_results] incomplete 2]
} -returnCodes error -result {2 transients stopped early}

test parse-missing {a log without the pre-trim offset fails} -body {
    set lines {}
    dict for {name value} [dict remove [sample_results] offset_trim_zero] {
        lappend lines "RESULT $name $value"
    }
    lappend lines "RESULT end 1"
    trim::parse [join $lines \n] $trim_converter::results
} -returnCodes error -result {result offset_trim_zero is missing}

cleanupTests
