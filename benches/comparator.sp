* ============================================================================
* comparator.sp  decisions of the comparator with input history
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vref  vref 0  {vref}

* ----------------------------------------------------------------------------
* Comparator clock, 96 MHz, evaluate in the low half of the main clock
* ----------------------------------------------------------------------------
Vclk   clk_source 0          PULSE(0 {vdd} 2n 100p 100p 5.1n 10.4n)
Rclk   clk_source clk_driver 50
Xclock clk_driver vss vss vdd vdd comp_clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Fine-phase source on each input
* ----------------------------------------------------------------------------
.include benches/comparator_cases.inc

* switch resistance
Xrp   inp_source inp vss sky130_fd_pr__res_high_po W=0.69 L=5
Xrn   inn_source inn vss sky130_fd_pr__res_high_po W=0.69 L=5

* two 16 fF units per side
Xcp1  inp vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcp2  inp vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcn1  inn vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcn2  inn vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1

* wire load, est.
Cwp   inp vss 15f
Cwn   inn vss 15f

* ----------------------------------------------------------------------------
* Comparator at zero trim, loaded by the logic's input cells
* ----------------------------------------------------------------------------
Xdut  inp inn comp_clk vss vss vss vss vdd vref out out_b vdd vss comparator
Xload_p out   vss vss vdd vdd decision   sky130_fd_sc_hd__buf_1
Xload_n out_b vss vss vdd vdd decision_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
tran 5p 216n
.endc

.include benches/comparator_measure.inc

.end
