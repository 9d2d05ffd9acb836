* ============================================================================
* sampler.sp   settling time constant of one sampling side
* ============================================================================

.param rsource = 500

* ----------------------------------------------------------------------------
* Supplies and gates
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xon_buffer  vdd 0 0 vdd vdd on   sky130_fd_sc_hd__buf_2
xoff_buffer 0   0 0 vdd vdd on_b sky130_fd_sc_hd__buf_2
xen_buffer  0   0 0 vdd vdd off   sky130_fd_sc_hd__buf_2
xenb_buffer vdd 0 0 vdd vdd off_b sky130_fd_sc_hd__buf_2
xdata_buffer 0  0 0 vdd vdd data_b sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Input staircase, a 10 mV step at each level
* ----------------------------------------------------------------------------
vsignal source 0 pwl(
+ 0 0  20n 0  20.1n 0.01  40n 0.01  40.1n 0.05  60n 0.05
+ 60.1n 0.06  80n 0.06  80.1n 0.1  100n 0.1  100.1n 0.11  120n 0.11
+ 120.1n 0.15  140n 0.15  140.1n 0.16  160n 0.16  160.1n 0.2  180n 0.2
+ 180.1n 0.21  200n 0.21  200.1n 0.25  220n 0.25  220.1n 0.26  240n 0.26
+ 240.1n 0.3  260n 0.3  260.1n 0.31  280n 0.31  280.1n 0.35  300n 0.35
+ 300.1n 0.36  320n 0.36  320.1n 0.4  340n 0.4  340.1n 0.41  360n 0.41
+ 360.1n 0.45  380n 0.45  380.1n 0.46  400n 0.46  400.1n 0.5  420n 0.5
+ 420.1n 0.51  440n 0.51  440.1n 0.55  460n 0.55  460.1n 0.56  480n 0.56
+ 480.1n 0.6  500n 0.6  500.1n 0.61  520n 0.61  520.1n 0.65  540n 0.65
+ 540.1n 0.66  560n 0.66  560.1n 0.7  580n 0.7  580.1n 0.71  600n 0.71
+ 600.1n 0.75  620n 0.75  620.1n 0.76  640n 0.76  640.1n 0.8  660n 0.8
+ 660.1n 0.81  680n 0.81  680.1n 0.85  700n 0.85  700.1n 0.86  720n 0.86
+ 720.1n 0.9  740n 0.9  740.1n 0.91  760n 0.91  760.1n 0.95  780n 0.95
+ 780.1n 0.96  800n 0.96  800.1n 1  820n 1  820.1n 1.01  840n 1.01
+ 840.1n 1.05  860n 1.05  860.1n 1.06  880n 1.06  880.1n 1.1  900n 1.1
+ 900.1n 1.11  920n 1.11  920.1n 1.15  940n 1.15  940.1n 1.16  960n 1.16
+ 960.1n 1.19  980n 1.19  980.1n 1.2 )
rsource source inp {rsource}

* ----------------------------------------------------------------------------
* Known-answer network, 2 kOhm into 0.5 pF
* ----------------------------------------------------------------------------
rcheck source check 2k
ccheck check 0 0.5p

* ----------------------------------------------------------------------------
* Sampling switches, idle drivers, units and top plates at vcm
* ----------------------------------------------------------------------------
xswitch0_0 inp plate0 on on_b vdd 0 sample_switch
xswitch0_1 inp plate0 on on_b vdd 0 sample_switch
xswitch0_2 inp plate0 on on_b vdd 0 sample_switch
xswitch0_3 inp plate0 on on_b vdd 0 sample_switch
xswitch1_0 inp plate1 on on_b vdd 0 sample_switch
xswitch1_1 inp plate1 on on_b vdd 0 sample_switch
xswitch1_2 inp plate1 on on_b vdd 0 sample_switch
xswitch1_3 inp plate1 on on_b vdd 0 sample_switch
xswitch2_0 inp plate2 on on_b vdd 0 sample_switch
xswitch2_1 inp plate2 on on_b vdd 0 sample_switch
xswitch3_0 inp plate3 on on_b vdd 0 sample_switch
xswitch3_1 inp plate3 on on_b vdd 0 sample_switch
xswitch4_0 inp plate4 on on_b vdd 0 sample_switch
xswitch5_0 inp plate5 on on_b vdd 0 sample_switch
xswitch6_0 inp plate6 on on_b vdd 0 sample_switch
xswitch7_0 inp plate7 on on_b vdd 0 sample_switch
xswitch8_0 inp plate8 on on_b vdd 0 sample_switch
xswitch8_1 inp plate8 on on_b vdd 0 sample_switch
xswitch8_2 inp plate8 on on_b vdd 0 sample_switch
xswitch8_3 inp plate8 on on_b vdd 0 sample_switch
xswitch9_0 inp plate9 on on_b vdd 0 sample_switch
xswitch9_1 inp plate9 on on_b vdd 0 sample_switch
xswitch9_2 inp plate9 on on_b vdd 0 sample_switch
xswitch9_3 inp plate9 on on_b vdd 0 sample_switch
xswitch10_0 inp plate10 on on_b vdd 0 sample_switch
xswitch10_1 inp plate10 on on_b vdd 0 sample_switch
xswitch11_0 inp plate11 on on_b vdd 0 sample_switch
xswitch11_1 inp plate11 on on_b vdd 0 sample_switch
xswitch12_0 inp plate12 on on_b vdd 0 sample_switch
xswitch13_0 inp plate13 on on_b vdd 0 sample_switch
xswitch14_0 inp plate14 on on_b vdd 0 sample_switch
xswitch15_0 inp plate15 on on_b vdd 0 sample_switch
xunit0_0 plate0 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit0_1 plate0 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit0_2 plate0 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit0_3 plate0 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit1_0 plate1 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit1_1 plate1 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit1_2 plate1 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit1_3 plate1 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit2_0 plate2 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit2_1 plate2 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit3_0 plate3 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit3_1 plate3 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit4_0 plate4 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit5_0 plate5 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit6_0 plate6 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit7_0 plate7 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit8_0 plate8 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit8_1 plate8 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit8_2 plate8 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit8_3 plate8 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit9_0 plate9 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit9_1 plate9 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit9_2 plate9 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit9_3 plate9 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit10_0 plate10 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit10_1 plate10 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit11_0 plate11 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit11_1 plate11 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit12_0 plate12 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit13_0 plate13 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit14_0 plate14 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xunit15_0 plate15 top sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
cbottom0 plate0 0 4f
cbottom1 plate1 0 4f
cbottom2 plate2 0 2f
cbottom3 plate3 0 2f
cbottom4 plate4 0 1f
cbottom5 plate5 0 1f
cbottom6 plate6 0 1f
cbottom7 plate7 0 1f
cbottom8 plate8 0 4f
cbottom9 plate9 0 4f
cbottom10 plate10 0 2f
cbottom11 plate11 0 2f
cbottom12 plate12 0 1f
cbottom13 plate13 0 1f
cbottom14 plate14 0 1f
cbottom15 plate15 0 1f
xdriver0_0 data_b off off_b plate0 vref vdd 0 plate_driver
xdriver0_1 data_b off off_b plate0 vref vdd 0 plate_driver
xdriver0_2 data_b off off_b plate0 vref vdd 0 plate_driver
xdriver0_3 data_b off off_b plate0 vref vdd 0 plate_driver
xdriver1_0 data_b off off_b plate1 vref vdd 0 plate_driver
xdriver1_1 data_b off off_b plate1 vref vdd 0 plate_driver
xdriver1_2 data_b off off_b plate1 vref vdd 0 plate_driver
xdriver1_3 data_b off off_b plate1 vref vdd 0 plate_driver
xdriver2_0 data_b off off_b plate2 vref vdd 0 plate_driver
xdriver2_1 data_b off off_b plate2 vref vdd 0 plate_driver
xdriver3_0 data_b off off_b plate3 vref vdd 0 plate_driver
xdriver3_1 data_b off off_b plate3 vref vdd 0 plate_driver
xdriver4_0 data_b off off_b plate4 vref vdd 0 plate_driver
xdriver5_0 data_b off off_b plate5 vref vdd 0 plate_driver
xdriver6_0 data_b off off_b plate6 vref vdd 0 plate_driver
xdriver7_0 data_b off off_b plate7 vref vdd 0 plate_driver
xdriver8_0 data_b off off_b plate8 vref vdd 0 plate_driver
xdriver8_1 data_b off off_b plate8 vref vdd 0 plate_driver
xdriver8_2 data_b off off_b plate8 vref vdd 0 plate_driver
xdriver8_3 data_b off off_b plate8 vref vdd 0 plate_driver
xdriver9_0 data_b off off_b plate9 vref vdd 0 plate_driver
xdriver9_1 data_b off off_b plate9 vref vdd 0 plate_driver
xdriver9_2 data_b off off_b plate9 vref vdd 0 plate_driver
xdriver9_3 data_b off off_b plate9 vref vdd 0 plate_driver
xdriver10_0 data_b off off_b plate10 vref vdd 0 plate_driver
xdriver10_1 data_b off off_b plate10 vref vdd 0 plate_driver
xdriver11_0 data_b off off_b plate11 vref vdd 0 plate_driver
xdriver11_1 data_b off off_b plate11 vref vdd 0 plate_driver
xdriver12_0 data_b off off_b plate12 vref vdd 0 plate_driver
xdriver13_0 data_b off off_b plate13 vref vdd 0 plate_driver
xdriver14_0 data_b off off_b plate14 vref vdd 0 plate_driver
xdriver15_0 data_b off off_b plate15 vref vdd 0 plate_driver
xvcm vref top 0 vcm_divider

.control
set num_threads=1
tran 10p 1000n 0 20p
.endc

.include benches/sampler_measure.inc

.end
