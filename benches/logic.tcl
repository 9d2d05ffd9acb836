# ============================================================================
# logic.tcl  control logic testbenches in Icarus
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_measure.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

set rtl    [file join $root rtl sar8_control.sv]
set model  [file join $root model sar8_model.sv]
set params [file join $root tests cases model_ideal.params]

# Compiles and runs one testbench, keeping its log; a failed compile or a
# run that exits with an error stops the bench.
proc simulate {name sources plusargs} {
    global work
    set vvp [file join $work $name.vvp]
    set log [file join $work $name.log]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "$name does not compile: $message"
    }
    set status [catch {exec vvp -n $vvp {*}$plusargs > $log 2>@1}]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "$name exits with an error, see $log"
    }
    return $output
}

if {[catch {
    set output [simulate tb_control [list [file join $root tests tb_control.sv] $rtl $model] \
                    [list +params=$params +noise=0]]
    set failures [logic_measure::failures $output]

    set output [simulate tb_reset [list [file join $root tests tb_reset.sv] $rtl] {}]
    set unknowns [logic_measure::reset_unknowns $output]
} message]} {
    puts stderr "logic: $message"
    exit 1
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
