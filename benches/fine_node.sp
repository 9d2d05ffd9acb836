* ============================================================================
* fine_node.sp  fixed capacitance of the fine-phase comparator node
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and fine-phase switch state
* ----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vss      vss      0  0
vref     vref     0  {vref}
xhigh    vdd vss vss vdd vdd on  sky130_fd_sc_hd__buf_1
xlow     vss vss vss vdd vdd off sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* array with every section isolated, S closed, comparator in reset
* ----------------------------------------------------------------------------
xarray vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ x_p x_n vcm
+ off off off off off off off off off off off off off off off off
+ on on on on on on on on on on on on on on on on
+ on off off off off on vdd vss split_array
xcomp x_n x_p off off off off off on vref out out_b vdd vss comparator
xload    out vss vss vdd vdd decision sky130_fd_sc_hd__buf_1
xvcm     vref vcm vss vcm_divider

* ----------------------------------------------------------------------------
* small-signal probe
* ----------------------------------------------------------------------------
rhold_p  x_p  vcm  1g
rhold_n  x_n  vcm  1g
iprobe   0    x_p  dc 0 ac 1

.include benches/capacitance.inc

.end
