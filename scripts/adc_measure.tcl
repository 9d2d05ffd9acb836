# ============================================================================
# adc_measure.tcl  codes, power and top-plate figures of a conversion run
# ============================================================================

namespace eval adc_measure {
    variable levels 256
}

# A plain decimal number; ngspice's nan and inf are refused.
proc adc_measure::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# ----------------------------------------------------------------------------
# wave file
# ----------------------------------------------------------------------------

# Reads a wrdata file written with wr_singlescale and wr_vecnames.
proc adc_measure::read_wave {path} {
    if {![file readable $path]} {
        error "no wave file $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    set names {}
    foreach name $header {
        regsub {^v\((.*)\)$} $name {\1} name
        lappend names $name
    }
    if {[llength $names] < 2} {
        close $handle
        error "wave file $path has no header"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            close $handle
            error "wave file $path line $row has [llength $line] fields, expected [llength $names]"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                close $handle
                error "wave file $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    close $handle
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "wave file $path holds no samples"
    }
    return $columns
}

proc adc_measure::column {wave name} {
    if {![dict exists $wave $name]} {
        error "wave has no column '$name'"
    }
    return [dict get $wave $name]
}

# ----------------------------------------------------------------------------
# edges and sampling
# ----------------------------------------------------------------------------

# Times where values cross threshold in the given direction (rise or fall).
proc adc_measure::crossings {times values threshold direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $threshold && $value >= $threshold}]
        set down [expr {$previous >= $threshold && $value < $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($threshold - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Linear interpolation of values at time.
proc adc_measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc adc_measure::max_of {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# codes
# ----------------------------------------------------------------------------

# Ideal code of a differential input against a full scale of +-vref.
proc adc_measure::ideal_code {differential vref} {
    variable levels
    if {$vref <= 0} {
        error "reference $vref is not positive"
    }
    set lsb [expr {2.0 * $vref / $levels}]
    set code [expr {int(floor(($differential + $vref) / $lsb))}]
    return [expr {min(max($code, 0), $levels - 1)}]
}

# One record per valid pulse: sampling time, input, reference, ideal code, code.
proc adc_measure::conversions {wave} {
    set times [column $wave time]
    set valid [column $wave valid]
    set sample [column $wave samp_l]
    set high [max_of $valid]
    if {$high <= 0} {
        error "valid never rises"
    }
    set threshold [expr {$high / 2.0}]
    set rises [crossings $times $valid $threshold rise]
    set falls [crossings $times $valid $threshold fall]
    set sample_ends [crossings $times $sample $threshold fall]
    set records {}
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            break
        }
        set instant ""
        foreach candidate $sample_ends {
            if {$candidate < $rise} {
                set instant $candidate
            }
        }
        if {$instant eq ""} {
            error "valid at $rise has no sampling instant before it"
        }
        set middle [expr {($rise + $fall) / 2.0}]
        set code 0
        foreach bit {7 6 5 4 3 2 1 0} {
            set level [value_at $times [column $wave code$bit] $middle]
            if {$level > 0.8 * $high} {
                set code [expr {$code | (1 << $bit)}]
            } elseif {$level > 0.2 * $high} {
                error "code bit $bit is $level V at $middle, neither low nor high"
            }
        }
        set differential [expr {[value_at $times [column $wave src_p] $instant] - [value_at $times [column $wave src_n] $instant]}]
        set vref [value_at $times [column $wave vref_src] $instant]
        lappend records [list $instant $differential $vref [ideal_code $differential $vref] $code]
    }
    return $records
}

# Worst absolute code error over records.
proc adc_measure::code_error {records} {
    if {[llength $records] == 0} {
        error "no conversion to judge"
    }
    set worst 0
    foreach record $records {
        lassign $record instant differential vref ideal code
        set miss [expr {abs($code - $ideal)}]
        if {$miss > $worst} {
            set worst $miss
        }
    }
    return $worst
}

# Count of records whose code differs from the ideal code.
proc adc_measure::codes_off {records} {
    if {[llength $records] == 0} {
        error "no conversion to judge"
    }
    set count 0
    foreach record $records {
        if {[llength $record] != 5} {
            error "record '$record' is not instant, input, reference, ideal, code"
        }
        lassign $record instant differential vref ideal code
        if {![string is integer -strict $ideal] || ![string is integer -strict $code]} {
            error "record '$record' has no integer codes"
        }
        if {$code != $ideal} {
            incr count
        }
    }
    return $count
}

# ----------------------------------------------------------------------------
# lines the deck echoes for the post script
# ----------------------------------------------------------------------------

proc adc_measure::post_lines {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set lines {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^post (\S+)(.*)$} [string trim $line] -> key rest]} {
            lappend lines [list $key {*}$rest]
        }
    }
    close $handle
    return $lines
}

proc adc_measure::numbers {line count} {
    set values [lrange $line 1 end]
    if {[llength $values] != $count} {
        error "line '$line' has [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "line '$line': '$value' is not a number"
        }
    }
    return $values
}

proc adc_measure::find_line {lines key} {
    set found {}
    foreach line $lines {
        if {[lindex $line 0] eq $key} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "expected one '$key' line, found [llength $found]"
    }
    return [lindex $found 0]
}

# Energy in J delivered by vdd and vref over the window, and the window's
# length. ngspice gives a supply's branch current as flowing into its
# positive node, so a source that delivers power has a negative charge here.
proc adc_measure::energy {lines} {
    lassign [numbers [find_line $lines charge_window] 2] start stop
    lassign [numbers [find_line $lines charge_vdd] 2] charge_vdd volts_vdd
    lassign [numbers [find_line $lines charge_vref] 2] charge_vref volts_vref
    if {$stop <= $start} {
        error "charge window $start to $stop is empty"
    }
    return [list [expr {-($charge_vdd * $volts_vdd + $charge_vref * $volts_vref)}] [expr {$stop - $start}]]
}

# Average power in uW over the window.
proc adc_measure::power_uw {lines} {
    lassign [energy $lines] joules seconds
    return [expr {1e6 * $joules / $seconds}]
}

# Lowest top-plate voltage over every section, with the section's name.
proc adc_measure::lowest_top {lines} {
    set lowest ""
    set where ""
    foreach line $lines {
        if {[lindex $line 0] ne "top_low"} {
            continue
        }
        if {[llength $line] != 3 || ![is_number [lindex $line 2]]} {
            error "line '$line' is not 'top_low NODE VOLTS'"
        }
        set value [lindex $line 2]
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
            set where [lindex $line 1]
        }
    }
    if {$lowest eq ""} {
        error "no top_low line"
    }
    return [list $lowest $where]
}

# ----------------------------------------------------------------------------
# runs of one bench
# ----------------------------------------------------------------------------

# Figures of one run folder whose first conversion is discarded and whose
# next kept conversions are judged.
proc adc_measure::run_figures {folder kept} {
    set records [conversions [read_wave [file join $folder adc_wave.txt]]]
    if {[llength $records] < $kept + 1} {
        error "$folder: only [llength $records] conversions completed, [expr {$kept + 1}] needed"
    }
    set lines [post_lines [file join $folder adc.log]]
    lassign [energy $lines] joules seconds
    lassign [lowest_top $lines] lowest where
    return [dict create records [lrange $records 1 $kept] joules $joules seconds $seconds \
        lowest $lowest where $where]
}

# The bench's figures from the figures of its runs, in input order. Power is
# the energy of every window over their summed length.
proc adc_measure::summary {runs} {
    if {[llength $runs] == 0} {
        error "no run to judge"
    }
    set records {}
    set joules 0.0
    set seconds 0.0
    set lowest ""
    foreach run $runs {
        lappend records {*}[dict get $run records]
        set joules [expr {$joules + [dict get $run joules]}]
        set seconds [expr {$seconds + [dict get $run seconds]}]
        if {$lowest eq "" || [dict get $run lowest] < $lowest} {
            set lowest [dict get $run lowest]
            set where [dict get $run where]
        }
    }
    return [dict create records $records code_error_lsb [code_error $records] \
        codes_off [codes_off $records] power_uw [expr {1e6 * $joules / $seconds}] \
        top_low_v $lowest top_low_node $where]
}

# Worst |transistor code - model code| over inputs in the same order.
proc adc_measure::model_agreement {codes model_codes} {
    if {[llength $codes] == 0} {
        error "no transistor code to compare"
    }
    if {[llength $codes] != [llength $model_codes]} {
        error "[llength $codes] transistor codes against [llength $model_codes] model codes"
    }
    set worst 0
    foreach code $codes model $model_codes {
        if {![string is integer -strict $code] || ![string is integer -strict $model]} {
            error "codes '$code' and '$model' are not both integers"
        }
        set worst [expr {max($worst, abs($code - $model))}]
    }
    return $worst
}

# Code table of the main job, with the model's codes where given.
proc adc_measure::write_table {records path {model_codes {}}} {
    if {[llength $model_codes] > 0 && [llength $model_codes] != [llength $records]} {
        error "[llength $model_codes] model codes for [llength $records] inputs"
    }
    set handle [open $path w]
    set heading [format "%-6s %12s %8s %8s %8s" input "vin (mV)" ideal code error]
    if {[llength $model_codes] > 0} {
        append heading [format " %8s" model]
    }
    puts $handle $heading
    set index 0
    foreach record $records {
        lassign $record instant differential vref ideal code
        set line [format "%-6d %12.2f %8d %8d %8d" [incr index] [expr {1000 * $differential}] \
            $ideal $code [expr {$code - $ideal}]]
        if {[llength $model_codes] > 0} {
            append line [format " %8d" [lindex $model_codes [expr {$index - 1}]]]
        }
        puts $handle $line
    }
    close $handle
}
