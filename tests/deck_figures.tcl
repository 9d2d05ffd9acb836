# ============================================================================
# deck_figures.tcl  figures that a test deck echoes
# ============================================================================

set deck_cases [file normalize [file join [file dirname [info script]] cases]]

# start-up file as signoff writes it
set deck_startup [::tcltest::makeDirectory deck_figures_startup]
set handle [open [file join $deck_startup .spiceinit] w]
puts $handle [join {
    "set num_threads=1"
    "set ng_nomodcheck"
    "set norefvalue"
    "set numdgt=10"
    "set ngbehavior=hsa"
} \n]
close $handle

# Figures that a deck in tests/cases echoes as "name = number". A deck whose
# transient never ran fails here, so that an absent figure can't pass for a
# missing one.
proc deck_figures {deck} {
    global deck_cases deck_startup
    cd $deck_cases
    catch {exec env SPICE_USERINIT_DIR=$deck_startup ngspice -b $deck 2>@1} output
    if {![regexp -line {^No\. of Data Rows} $output]} {
        error "$deck did not simulate"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}
