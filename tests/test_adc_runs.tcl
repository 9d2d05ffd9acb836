# ============================================================================
# test_adc_runs.tcl  tests of the adc run decks
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adc_runs.tcl]

# ----------------------------------------------------------------------------
# register delay of the logic
# ----------------------------------------------------------------------------

proc delay_of {process} {
    set line [lindex [adc_runs::logic_model $process] 1]
    if {![regexp {delay=\{([^*]*)\*1e-9\}} $line -> delay]} {
        error "no delay in '$line'"
    }
    return $delay
}

test logic_slow {the slow process takes the window's maximum} -body {
    delay_of ss
} -result control_delay_max_ns

test logic_fast {the fast process takes the window's minimum} -body {
    delay_of ff
} -result control_delay_min_ns

test logic_typical {typical takes the mean of both} -body {
    delay_of tt
} -result {(control_delay_min_ns+control_delay_max_ns)/2}

test logic_unknown {an unknown process fails} -body {
    adc_runs::logic_model sf
} -returnCodes error -match glob -result {no control delay for process 'sf'}

test logic_window {the window file is included before the model} -body {
    lassign [adc_runs::logic_model tt] include model
    list [string match {.include "*benches/control_window.inc"} $include] \
        [string match {.model control d_cosim *} $model]
} -result {1 1}

# ----------------------------------------------------------------------------
# deck and folders
# ----------------------------------------------------------------------------

set env(SIGNOFF_PROCESS) ss

test deck_padded {a short run repeats its last code in every free slot} -body {
    set deck [adc_runs::deck header.spice cells.spice {100 0 15} 96e6 "" 16]
    list [regexp -all {\.param code[0-9] = } $deck] [regexp {\.param code8 = 15\n} $deck] \
        [regexp {\.param conversions = 3\n} $deck]
} -result {9 1 1}

test deck_full {nine codes fill every slot in order} -body {
    set deck [adc_runs::deck header.spice cells.spice {100 1 2 3 4 5 6 7 8} 96e6 "" 16]
    lmap index {0 1 8} {regexp -inline "\\.param code$index = \[0-9\]+" $deck}
} -result {{{.param code0 = 100}} {{.param code1 = 1}} {{.param code8 = 8}}}

test deck_too_long {ten codes do not fit the deck} -body {
    adc_runs::deck header.spice cells.spice {100 1 2 3 4 5 6 7 8 9} 96e6 "" 16
} -returnCodes error -match glob -result {a run holds at most 9 codes*}

test prepare_runs {16 held inputs make two runs of eight after the discarded code} -setup {
    set folder [makeDirectory adc_runs_scratch]
} -body {
    set folders [adc_runs::prepare $folder header.spice cells.spice $adc_runs::held_codes 96e6 "" 16]
    set handle [open [file join [lindex $folders 1] adc.sp]]
    set deck [read $handle]
    close $handle
    list [llength $folders] [regexp {\.param code0 = 100\n} $deck] [regexp {\.param code1 = 128\n} $deck] \
        [regexp {\.param code8 = 255\n} $deck] [regexp {delay=\{control_delay_max_ns\*1e-9\}} $deck]
} -cleanup {
    removeDirectory adc_runs_scratch
} -result {2 1 1 1 1}

# ----------------------------------------------------------------------------
# runs side by side
# ----------------------------------------------------------------------------

proc run_folder {name deck} {
    set folder [makeDirectory $name]
    set handle [open [file join $folder adc.sp] w]
    puts $handle $deck
    close $handle
    return $folder
}

test run_all_clean {two clean runs pass} -setup {
    set good [run_folder run_good "* divider\nv1 1 0 1\nr1 1 0 1k\n.op\n.end"]
    set other [run_folder run_other "* divider\nv1 1 0 2\nr1 1 0 2k\n.op\n.end"]
} -body {
    adc_runs::run_all [list $good $other]
} -cleanup {
    removeDirectory run_good
    removeDirectory run_other
} -result {}

test run_all_fault {a run whose log holds an error fails the set} -setup {
    set good [run_folder run_good "* divider\nv1 1 0 1\nr1 1 0 1k\n.op\n.end"]
    set bad [run_folder run_bad "* unknown model\nv1 1 0 1\nq1 1 0 0 nomodel\n.op\n.end"]
} -body {
    adc_runs::run_all [list $good $bad]
} -cleanup {
    removeDirectory run_good
    removeDirectory run_bad
} -returnCodes error -match glob -result {*run_bad*}

test run_all_missing {a folder without a deck fails} -setup {
    set empty [makeDirectory run_empty]
} -body {
    adc_runs::run_all [list $empty]
} -cleanup {
    removeDirectory run_empty
} -returnCodes error -match glob -result {*run_empty*}

unset env(SIGNOFF_PROCESS)
cleanupTests
