# ============================================================================
# yield.tcl  one mismatch sample trimmed, then its held inputs converted
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim_converter.tcl]
source [file join $root scripts adc_runs.tcl]
source [file join $root scripts adc_measure.tcl]

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 0} {
    puts stderr "usage: yield.tcl SAMPLE INPUTS"
    exit 1
}
lassign $argv sample inputs
if {$inputs eq "all"} {
    set inputs $adc_runs::held_codes
} else {
    set inputs [split $inputs ,]
}

# Writes the sample's record as name = value lines, so that a run cut short
# still leaves what it finished.
proc record {path name value} {
    set handle [open $path a]
    puts $handle "$name = $value"
    close $handle
}

if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    foreach code $inputs {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "input code '$code' is not between 0 and 255"
        }
    }
    set signoff_seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
    if {$sample > 0 && $signoff_seed ne ""} {
        error "sample $sample asked for on a header that is already sample $signoff_seed"
    }
    set seed [expr {$sample > 0 ? $sample : ($signoff_seed eq "" ? 0 : $signoff_seed)}]
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set folder $env(SIGNOFF_DIR)
    set path [file join $folder yield.txt]
    file delete $path
    record $path corner $env(SIGNOFF_CORNER)
    record $path seed $seed
    record $path inputs [join $inputs ,]

    # trim at 1.8 V and 27 C on the sample's own process
    set trim_folder [file join $folder trim]
    file mkdir $trim_folder
    set header $env(SIGNOFF_HEADER)
    if {$sample > 0} {
        set header [file join $folder sample_header.spice]
        trim_converter::header $env(SIGNOFF_HEADER) $header $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) $sample
    }
    set trim [trim_converter::run $header $env(SIGNOFF_NETLIST) $library $trim_folder \
        $env(SIGNOFF_PROCESS)]
    dict for {name value} $trim {
        record $path trim_$name $value
    }

    # conversions at the corner, one ngspice at a time
    set cells [kit::cells $library {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}]
    set runs [adc_runs::prepare $folder $header $env(SIGNOFF_NETLIST) $inputs 96e6 $cells \
        [dict get $trim trim_code]]
    set cpu [dict get $trim cpu_s]
    set figures {}
    set start 0
    foreach run $runs {
        set count [expr {min($adc_runs::per_run, [llength $inputs] - $start)}]
        incr start $count
        if {[catch {exec {*}[adc_runs::timed_command $run]}]} {
            error "$run: ngspice exited with an error"
        }
        set faults [adc_runs::log_faults [file join $run adc.log]]
        if {[llength $faults] > 0} {
            error "$run: [lindex $faults 0]"
        }
        set seconds [adc_runs::cpu_seconds $run]
        set cpu [expr {$cpu + $seconds}]
        set figures_run [adc_measure::run_figures $run $count]
        lappend figures $figures_run
        foreach item [dict get $figures_run records] {
            lassign $item instant differential vref ideal code
            record $path input [list $ideal $code [expr {$code - $ideal}]]
        }
        record $path cpu_so_far_s [format %.1f $cpu]
    }
    set summary [adc_measure::summary $figures]
    record $path code_error_lsb [dict get $summary code_error_lsb]
    record $path codes_off [dict get $summary codes_off]
    record $path cpu_s [format %.1f $cpu]
    record $path end 1
} message]} {
    if {[info exists path]} {
        record $path failure [string map [list \n { } $root/ {}] $message]
    }
    puts stderr "yield: $message"
    exit 1
}

puts "trim_code = [dict get $trim trim_code]"
puts "pretrim_offset_mv = [dict get $trim pretrim_offset_mv]"
puts "code_error_lsb = [dict get $summary code_error_lsb]"
puts "codes_off = [dict get $summary codes_off]"
puts "cpu_s = [format %.1f $cpu]"
