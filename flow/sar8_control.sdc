# ============================================================================
# sar8_control.sdc  constraints of sar8_control at 96 MHz
# ============================================================================

# The flow sources this file with SAR8_ROOT set to the project's root
source [file join $::env(SAR8_ROOT) scripts control_window.tcl]
set window [control_window::read [file join $::env(SAR8_ROOT) benches control_window.inc]]

set period 10.4

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n decision}]

# Every control output drives one kit buffer of the macro and its wire
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The comparator decides in the low half cycle and may settle as late as 9 ns
# after the rising edge. It holds its decision until the next falling edge.
set_input_delay -clock clk -max 9.0 [get_ports decision]
set_input_delay -clock clk -min [expr {$period / 2.0}] [get_ports decision]

# The reset is released by the chip's synchroniser on the same clock
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs inside the clock-to-output window
# ----------------------------------------------------------------------------

# Setup holds the latest output at the window's maximum and hold the
# earliest at its minimum, both counted from the edge at the clk pin.
set_output_delay -clock clk -max [expr {$period - [dict get $window max]}] [all_outputs]
set_output_delay -clock clk -min [expr {-[dict get $window min]}] [all_outputs]
