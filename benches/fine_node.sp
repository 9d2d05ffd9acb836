* ============================================================================
* fine_node.sp  fixed capacitance of the fine node and of both buses
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdda     vdda     0  {vdd}
vss      vss      0  0
vref     vref     0  {vref}

* ----------------------------------------------------------------------------
* Fine phase, every section isolated, S closed, comparator in reset
* ----------------------------------------------------------------------------
xhigh    vdda vss vss vdda vdda on  sky130_fd_sc_hd__buf_1
xlow     vss  vss vss vdda vdda off sky130_fd_sc_hd__buf_1
xarray vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ x_p x_n vcm
+ off off off off off off off off off off off off off off off off
+ on on on on on on on on on on on on on on on on
+ on off off off off on vdda vss split_array
xcomp x_n x_p off off off off off on vref out out_b vdda vss comparator
xload    out vss vss vdda vdda decision sky130_fd_sc_hd__buf_1
xvcm     vref vcm vss vcm_divider

* small-signal probe
rhold_p  x_p  vcm  1g
rhold_n  x_n  vcm  1g
iprobe   0    x_p  dc 0 ac 1

* ----------------------------------------------------------------------------
* Coarse and bound steps, every section joined, replica on Y, both in reset
* ----------------------------------------------------------------------------
* Bus Y is no port of the array. It is reached by its net name, which the
* extracted netlist keeps. Every bus is held at vcm through 10 MOhm, because
* with 1 GOhm the leakage lifts the coarse node by about 10 mV and its
* capacitance by about 3 fF.

* S closed, probed on X
xon_coarse  vdda vss vss vdda vdda coarse_on  sky130_fd_sc_hd__buf_1
xoff_coarse vss  vss vss vdda vdda coarse_off sky130_fd_sc_hd__buf_1
xarray_coarse
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ coarse_x coarse_x_n coarse_vcm
+ coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on coarse_on
+ coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off coarse_off
+ coarse_on coarse_off coarse_off coarse_off coarse_on coarse_off vdda vss split_array
xcomp_coarse coarse_x_n coarse_x coarse_off coarse_off coarse_off coarse_off coarse_off coarse_on
+ vref coarse_out coarse_out_b vdda vss comparator
xvcm_coarse vref coarse_vcm vss vcm_divider
rhold_coarse_x_p coarse_x   coarse_vcm 10meg
rhold_coarse_x_n coarse_x_n coarse_vcm 10meg

* S open, probed on X
xon_bound  vdda vss vss vdda vdda bound_on  sky130_fd_sc_hd__buf_1
xoff_bound vss  vss vss vdda vdda bound_off sky130_fd_sc_hd__buf_1
xarray_bound
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ bound_x bound_x_n bound_vcm
+ bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on bound_on
+ bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off bound_off
+ bound_off bound_on bound_off bound_off bound_on bound_off vdda vss split_array
xcomp_bound bound_x_n bound_x bound_off bound_off bound_off bound_off bound_off bound_on
+ vref bound_out bound_out_b vdda vss comparator
xvcm_bound vref bound_vcm vss vcm_divider
rhold_bound_x_p bound_x   bound_vcm 10meg
rhold_bound_x_n bound_x_n bound_vcm 10meg
rhold_bound_y_p xarray_bound.y_p bound_vcm 10meg
rhold_bound_y_n xarray_bound.y_n bound_vcm 10meg

* S open, probed on Y
xon_bound_y  vdda vss vss vdda vdda bound_y_on  sky130_fd_sc_hd__buf_1
xoff_bound_y vss  vss vss vdda vdda bound_y_off sky130_fd_sc_hd__buf_1
xarray_bound_y
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ bound_y_x bound_y_x_n bound_y_vcm
+ bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on bound_y_on
+ bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off
+ bound_y_off bound_y_on bound_y_off bound_y_off bound_y_on bound_y_off vdda vss split_array
xcomp_bound_y bound_y_x_n bound_y_x bound_y_off bound_y_off bound_y_off bound_y_off bound_y_off bound_y_on
+ vref bound_y_out bound_y_out_b vdda vss comparator
xvcm_bound_y vref bound_y_vcm vss vcm_divider
rhold_bound_y_x_p bound_y_x   bound_y_vcm 10meg
rhold_bound_y_x_n bound_y_x_n bound_y_vcm 10meg
rhold_bound_y_y_p xarray_bound_y.y_p bound_y_vcm 10meg
rhold_bound_y_y_n xarray_bound_y.y_n bound_y_vcm 10meg

* ----------------------------------------------------------------------------
* Probes, and a unit of the array's size for the MIM share
* ----------------------------------------------------------------------------
xunit    unit     vss  sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
runit    unit     vss  1g
vbound_y bound_y  xarray_bound_y.y_p  0
iunit    0  unit      dc 0 ac 1
icoarse  0  coarse_x  dc 0 ac 1
ibound   0  bound_x   dc 0 ac 1
ibound_y 0  bound_y   dc 0 ac 1

.include benches/capacitance.inc
.include benches/balance_measure.inc

.end
