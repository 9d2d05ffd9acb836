# ============================================================================
# trim_converter.tcl  production trim of the whole converter
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim_converter.tcl]

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 0} {
    puts stderr "usage: trim_converter.tcl SAMPLE FOLDER"
    exit 1
}
lassign $argv sample folder

if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }

    # A sample is drawn here only on a nominal header, so that it is never
    # drawn twice.
    if {$sample > 0 && [info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        error "sample $sample asked for on a header that is already sample $env(SIGNOFF_SEED)"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set figures [trim_converter::run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $library \
        $env(SIGNOFF_DIR) $env(SIGNOFF_PROCESS) $sample]

    set lines [list "corner = $env(SIGNOFF_CORNER)" "sample = $sample" \
        "trim_vdd = $trim::trim_vdd" "trim_temp = $trim::trim_temp"]
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    file mkdir $folder
    set output [file join $folder trim_$env(SIGNOFF_CORNER)_$sample.txt]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
} message]} {
    puts stderr "trim_converter: $message"
    exit 1
}

dict for {name value} $figures {
    puts "$name = $value"
}
