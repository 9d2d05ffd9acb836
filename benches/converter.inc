* ============================================================================
* converter.inc  converter, clock, trim pins and logic of a run
* ============================================================================

* The adc runs and the converter trim include the same instances in the same
* order, so one seed gives both the same mismatch draw.

* ----------------------------------------------------------------------------
* supplies and reference
* ----------------------------------------------------------------------------
vdd       vdd       0  {vdd}
vlogic    vdd_logic 0  {vdd}
vref      vref_src  0  {vref}
rref      vref_src  vref  2
vss       vss       0  0

* ----------------------------------------------------------------------------
* clock
* ----------------------------------------------------------------------------
vclk     clk_src  0  pulse(0 {vdd} {tstart - 50p} 100p 100p {tclk/2 - 100p} {tclk})
rclk     clk_src  clk_in  50
xclkbuf  clk_in vss vss vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* converter
* ----------------------------------------------------------------------------
xdut inp inn vref clk trim0 trim1 trim2 trim3 trim4 decision
+ samp vcm_on short_on equalize s_on rep_on drv_en comp_en sec0 sec1 sec2 sec3 sec4 sec5
+ sec6 sec7 sec8 sec9 sec10 sec11 sec12 sec13 sec14 sec15 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11
+ dn12 dn13 dn14 dn15
+ vdd vss sar8_analog

* ----------------------------------------------------------------------------
* trim pins, each from a kit buffer
* ----------------------------------------------------------------------------
xtrim0   trim_in0  vss vss vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_1
xtrim1   trim_in1  vss vss vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_1
xtrim2   trim_in2  vss vss vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_1
xtrim3   trim_in3  vss vss vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_1
xtrim4   trim_in4  vss vss vdd_logic vdd_logic trim4 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* control logic through d_cosim, kit buffers into the core
* ----------------------------------------------------------------------------
xdecbuf  decision vss vss vdd_logic vdd_logic decision_l sky130_fd_sc_hd__buf_1
abridge_in [clk rst_n decision_l] [d_clk d_rst_n d_decision] bridge_in
.model bridge_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=1p fall_delay=1p
acontrol [d_clk d_rst_n d_decision]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_samp d_vcm_on
+ d_short_on d_equalize d_s_on d_rep_on d_drv_en d_comp_en d_sec15 d_sec14 d_sec13 d_sec12
+ d_sec11 d_sec10 d_sec9 d_sec8 d_sec7 d_sec6 d_sec5 d_sec4 d_sec3 d_sec2 d_sec1 d_sec0
+ d_dp15 d_dp14 d_dp13 d_dp12 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2
+ d_dp1 d_dp0 d_dn15 d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4
+ d_dn3 d_dn2 d_dn1 d_dn0] control
abridge_out
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_samp d_vcm_on
+ d_short_on d_equalize d_s_on d_rep_on d_drv_en d_comp_en d_sec15 d_sec14 d_sec13 d_sec12
+ d_sec11 d_sec10 d_sec9 d_sec8 d_sec7 d_sec6 d_sec5 d_sec4 d_sec3 d_sec2 d_sec1 d_sec0
+ d_dp15 d_dp14 d_dp13 d_dp12 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2
+ d_dp1 d_dp0 d_dn15 d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4
+ d_dn3 d_dn2 d_dn1 d_dn0]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid samp_l vcm_on_l short_on_l
+ equalize_l s_on_l rep_on_l drv_en_l comp_en_l sec15_l sec14_l sec13_l sec12_l sec11_l
+ sec10_l sec9_l sec8_l sec7_l sec6_l sec5_l sec4_l sec3_l sec2_l sec1_l sec0_l dp15_l
+ dp14_l dp13_l dp12_l dp11_l dp10_l dp9_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l
+ dp0_l dn15_l dn14_l dn13_l dn12_l dn11_l dn10_l dn9_l dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l
+ dn2_l dn1_l dn0_l] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbuf_samp      samp_l vss vss vdd_logic vdd_logic samp sky130_fd_sc_hd__buf_2
xbuf_vcm_on    vcm_on_l vss vss vdd_logic vdd_logic vcm_on sky130_fd_sc_hd__buf_2
xbuf_short_on  short_on_l vss vss vdd_logic vdd_logic short_on sky130_fd_sc_hd__buf_2
xbuf_equalize  equalize_l vss vss vdd_logic vdd_logic equalize sky130_fd_sc_hd__buf_2
xbuf_s_on      s_on_l vss vss vdd_logic vdd_logic s_on sky130_fd_sc_hd__buf_2
xbuf_rep_on    rep_on_l vss vss vdd_logic vdd_logic rep_on sky130_fd_sc_hd__buf_2
xbuf_drv_en    drv_en_l vss vss vdd_logic vdd_logic drv_en sky130_fd_sc_hd__buf_2
xbuf_comp_en   comp_en_l vss vss vdd_logic vdd_logic comp_en sky130_fd_sc_hd__buf_2
xbuf_sec0      sec0_l vss vss vdd_logic vdd_logic sec0 sky130_fd_sc_hd__buf_2
xbuf_sec1      sec1_l vss vss vdd_logic vdd_logic sec1 sky130_fd_sc_hd__buf_2
xbuf_sec2      sec2_l vss vss vdd_logic vdd_logic sec2 sky130_fd_sc_hd__buf_2
xbuf_sec3      sec3_l vss vss vdd_logic vdd_logic sec3 sky130_fd_sc_hd__buf_2
xbuf_sec4      sec4_l vss vss vdd_logic vdd_logic sec4 sky130_fd_sc_hd__buf_2
xbuf_sec5      sec5_l vss vss vdd_logic vdd_logic sec5 sky130_fd_sc_hd__buf_2
xbuf_sec6      sec6_l vss vss vdd_logic vdd_logic sec6 sky130_fd_sc_hd__buf_2
xbuf_sec7      sec7_l vss vss vdd_logic vdd_logic sec7 sky130_fd_sc_hd__buf_2
xbuf_sec8      sec8_l vss vss vdd_logic vdd_logic sec8 sky130_fd_sc_hd__buf_2
xbuf_sec9      sec9_l vss vss vdd_logic vdd_logic sec9 sky130_fd_sc_hd__buf_2
xbuf_sec10     sec10_l vss vss vdd_logic vdd_logic sec10 sky130_fd_sc_hd__buf_2
xbuf_sec11     sec11_l vss vss vdd_logic vdd_logic sec11 sky130_fd_sc_hd__buf_2
xbuf_sec12     sec12_l vss vss vdd_logic vdd_logic sec12 sky130_fd_sc_hd__buf_2
xbuf_sec13     sec13_l vss vss vdd_logic vdd_logic sec13 sky130_fd_sc_hd__buf_2
xbuf_sec14     sec14_l vss vss vdd_logic vdd_logic sec14 sky130_fd_sc_hd__buf_2
xbuf_sec15     sec15_l vss vss vdd_logic vdd_logic sec15 sky130_fd_sc_hd__buf_2
xbuf_dp0       dp0_l vss vss vdd_logic vdd_logic dp0 sky130_fd_sc_hd__buf_2
xbuf_dp1       dp1_l vss vss vdd_logic vdd_logic dp1 sky130_fd_sc_hd__buf_2
xbuf_dp2       dp2_l vss vss vdd_logic vdd_logic dp2 sky130_fd_sc_hd__buf_2
xbuf_dp3       dp3_l vss vss vdd_logic vdd_logic dp3 sky130_fd_sc_hd__buf_2
xbuf_dp4       dp4_l vss vss vdd_logic vdd_logic dp4 sky130_fd_sc_hd__buf_2
xbuf_dp5       dp5_l vss vss vdd_logic vdd_logic dp5 sky130_fd_sc_hd__buf_2
xbuf_dp6       dp6_l vss vss vdd_logic vdd_logic dp6 sky130_fd_sc_hd__buf_2
xbuf_dp7       dp7_l vss vss vdd_logic vdd_logic dp7 sky130_fd_sc_hd__buf_2
xbuf_dp8       dp8_l vss vss vdd_logic vdd_logic dp8 sky130_fd_sc_hd__buf_2
xbuf_dp9       dp9_l vss vss vdd_logic vdd_logic dp9 sky130_fd_sc_hd__buf_2
xbuf_dp10      dp10_l vss vss vdd_logic vdd_logic dp10 sky130_fd_sc_hd__buf_2
xbuf_dp11      dp11_l vss vss vdd_logic vdd_logic dp11 sky130_fd_sc_hd__buf_2
xbuf_dp12      dp12_l vss vss vdd_logic vdd_logic dp12 sky130_fd_sc_hd__buf_2
xbuf_dp13      dp13_l vss vss vdd_logic vdd_logic dp13 sky130_fd_sc_hd__buf_2
xbuf_dp14      dp14_l vss vss vdd_logic vdd_logic dp14 sky130_fd_sc_hd__buf_2
xbuf_dp15      dp15_l vss vss vdd_logic vdd_logic dp15 sky130_fd_sc_hd__buf_2
xbuf_dn0       dn0_l vss vss vdd_logic vdd_logic dn0 sky130_fd_sc_hd__buf_2
xbuf_dn1       dn1_l vss vss vdd_logic vdd_logic dn1 sky130_fd_sc_hd__buf_2
xbuf_dn2       dn2_l vss vss vdd_logic vdd_logic dn2 sky130_fd_sc_hd__buf_2
xbuf_dn3       dn3_l vss vss vdd_logic vdd_logic dn3 sky130_fd_sc_hd__buf_2
xbuf_dn4       dn4_l vss vss vdd_logic vdd_logic dn4 sky130_fd_sc_hd__buf_2
xbuf_dn5       dn5_l vss vss vdd_logic vdd_logic dn5 sky130_fd_sc_hd__buf_2
xbuf_dn6       dn6_l vss vss vdd_logic vdd_logic dn6 sky130_fd_sc_hd__buf_2
xbuf_dn7       dn7_l vss vss vdd_logic vdd_logic dn7 sky130_fd_sc_hd__buf_2
xbuf_dn8       dn8_l vss vss vdd_logic vdd_logic dn8 sky130_fd_sc_hd__buf_2
xbuf_dn9       dn9_l vss vss vdd_logic vdd_logic dn9 sky130_fd_sc_hd__buf_2
xbuf_dn10      dn10_l vss vss vdd_logic vdd_logic dn10 sky130_fd_sc_hd__buf_2
xbuf_dn11      dn11_l vss vss vdd_logic vdd_logic dn11 sky130_fd_sc_hd__buf_2
xbuf_dn12      dn12_l vss vss vdd_logic vdd_logic dn12 sky130_fd_sc_hd__buf_2
xbuf_dn13      dn13_l vss vss vdd_logic vdd_logic dn13 sky130_fd_sc_hd__buf_2
xbuf_dn14      dn14_l vss vss vdd_logic vdd_logic dn14 sky130_fd_sc_hd__buf_2
xbuf_dn15      dn15_l vss vss vdd_logic vdd_logic dn15 sky130_fd_sc_hd__buf_2
