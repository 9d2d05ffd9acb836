# ============================================================================
# adc_post.tcl  figures of an adc bench run
# ============================================================================

source [file join [file dirname [info script]] adc_measure.tcl]

set conversions_kept 16

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "adc_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    set wave [adc_measure::read_wave [file join $folder adc_wave.txt]]
    set records [adc_measure::conversions $wave]
    if {[llength $records] < $conversions_kept + 1} {
        error "only [llength $records] conversions completed, [expr {$conversions_kept + 1}] needed"
    }

    # first conversion after reset discarded
    set kept [lrange $records 1 $conversions_kept]
    set worst [adc_measure::code_error $kept]
    set off [adc_measure::codes_off $kept]

    set lines [adc_measure::post_lines [file join $folder run.log]]
    set power [adc_measure::power_uw $lines]
    lassign [adc_measure::lowest_top $lines] lowest where
} message]} {
    puts stderr "adc_post: $message"
    exit 1
}

# table for the main job
set handle [open [file join $folder codes.txt] w]
puts $handle [format "%-6s %12s %8s %8s %8s" input "vin (mV)" ideal code error]
set index 0
foreach record $kept {
    lassign $record instant differential vref ideal code
    puts $handle [format "%-6d %12.2f %8d %8d %8d" [incr index] [expr {1000 * $differential}] $ideal $code [expr {$code - $ideal}]]
}
close $handle

puts "code_error_lsb = $worst"
puts "codes_off = $off"
puts "power_uw = [format %.2f $power]"
puts "top_low_v = [format %.4f $lowest]"
puts "lowest top plate: $where"
