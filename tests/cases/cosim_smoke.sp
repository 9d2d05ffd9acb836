* ============================================================================
* cosim_smoke.sp  d_cosim bit order, reset and delay of sar8_cosim
* ============================================================================

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vdd   vdd   0 1.8
vclk  clk   0 pulse(0 1.8 0 100p 100p 5.1n 10.4n)
vrst  rst_n 0 pwl(0 0 23n 0 23.1n 1.8)

* Decision per cycle from 6 ns into it: b1..b8 = 1011 0010 (178), and the
* cycles without a decision hold the opposite of their neighbours
vdec  decision 0 pwl(0 1.8 10.3n 1.8 10.4n 0 20.7n 0 20.8n 1.8 31.1n 1.8 31.2n 0
+ 41.5n 0 41.6n 1.8 62.3n 1.8 62.4n 0 72.7n 0 72.8n 1.8 83.1n 1.8 83.2n 0 103.9n 0
+ 104.0n 1.8 114.3n 1.8 114.4n 0 124.7n 0 124.8n 1.8) r=0 td=26.8n

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

abridge_in [clk rst_n decision] [d_clk d_rst_n d_decision] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

acontrol [d_clk d_rst_n d_decision]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_samp d_vcm_on
+ d_short_on d_equalize d_s_on d_rep_on d_drv_en d_comp_en d_sec15 d_sec14 d_sec13 d_sec12
+ d_sec11 d_sec10 d_sec9 d_sec8 d_sec7 d_sec6 d_sec5 d_sec4 d_sec3 d_sec2 d_sec1 d_sec0
+ d_dp15 d_dp14 d_dp13 d_dp12 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2
+ d_dp1 d_dp0 d_dn15 d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4
+ d_dn3 d_dn2 d_dn1 d_dn0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar8_cosim.vvp"] delay=1.8n

abridge_out
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_samp d_vcm_on
+ d_short_on d_equalize d_s_on d_rep_on d_drv_en d_comp_en d_sec15 d_sec14 d_sec13 d_sec12
+ d_sec11 d_sec10 d_sec9 d_sec8 d_sec7 d_sec6 d_sec5 d_sec4 d_sec3 d_sec2 d_sec1 d_sec0
+ d_dp15 d_dp14 d_dp13 d_dp12 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2
+ d_dp1 d_dp0 d_dn15 d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4
+ d_dn3 d_dn2 d_dn1 d_dn0]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid samp vcm_on
+ short_on equalize s_on rep_on drv_en comp_en sec15 sec14 sec13 sec12
+ sec11 sec10 sec9 sec8 sec7 sec6 sec5 sec4 sec3 sec2 sec1 sec0
+ dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2
+ dp1 dp0 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4
+ dn3 dn2 dn1 dn0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 20p 400n

* bit vectors as numbers
let control_word = 256*(v(valid) gt 0.9) + 128*(v(samp) gt 0.9) + 64*(v(vcm_on) gt 0.9) + 32*(v(short_on) gt 0.9)
let control_word = control_word + 16*(v(equalize) gt 0.9) + 8*(v(s_on) gt 0.9) + 4*(v(rep_on) gt 0.9) + 2*(v(drv_en) gt 0.9)
let control_word = control_word + 1*(v(comp_en) gt 0.9)
let code_word = 128*(v(code7) gt 0.9) + 64*(v(code6) gt 0.9) + 32*(v(code5) gt 0.9) + 16*(v(code4) gt 0.9)
let code_word = code_word + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + 1*(v(code0) gt 0.9)
let sec_word = 32768*(v(sec15) gt 0.9) + 16384*(v(sec14) gt 0.9) + 8192*(v(sec13) gt 0.9) + 4096*(v(sec12) gt 0.9)
let sec_word = sec_word + 2048*(v(sec11) gt 0.9) + 1024*(v(sec10) gt 0.9) + 512*(v(sec9) gt 0.9) + 256*(v(sec8) gt 0.9)
let sec_word = sec_word + 128*(v(sec7) gt 0.9) + 64*(v(sec6) gt 0.9) + 32*(v(sec5) gt 0.9) + 16*(v(sec4) gt 0.9)
let sec_word = sec_word + 8*(v(sec3) gt 0.9) + 4*(v(sec2) gt 0.9) + 2*(v(sec1) gt 0.9) + 1*(v(sec0) gt 0.9)
let dp_word = 32768*(v(dp15) gt 0.9) + 16384*(v(dp14) gt 0.9) + 8192*(v(dp13) gt 0.9) + 4096*(v(dp12) gt 0.9)
let dp_word = dp_word + 2048*(v(dp11) gt 0.9) + 1024*(v(dp10) gt 0.9) + 512*(v(dp9) gt 0.9) + 256*(v(dp8) gt 0.9)
let dp_word = dp_word + 128*(v(dp7) gt 0.9) + 64*(v(dp6) gt 0.9) + 32*(v(dp5) gt 0.9) + 16*(v(dp4) gt 0.9)
let dp_word = dp_word + 8*(v(dp3) gt 0.9) + 4*(v(dp2) gt 0.9) + 2*(v(dp1) gt 0.9) + 1*(v(dp0) gt 0.9)
let dn_word = 32768*(v(dn15) gt 0.9) + 16384*(v(dn14) gt 0.9) + 8192*(v(dn13) gt 0.9) + 4096*(v(dn12) gt 0.9)
let dn_word = dn_word + 2048*(v(dn11) gt 0.9) + 1024*(v(dn10) gt 0.9) + 512*(v(dn9) gt 0.9) + 256*(v(dn8) gt 0.9)
let dn_word = dn_word + 128*(v(dn7) gt 0.9) + 64*(v(dn6) gt 0.9) + 32*(v(dn5) gt 0.9) + 16*(v(dn4) gt 0.9)
let dn_word = dn_word + 8*(v(dn3) gt 0.9) + 4*(v(dn2) gt 0.9) + 2*(v(dn1) gt 0.9) + 1*(v(dn0) gt 0.9)

* reset word, within reset
meas tran reset_control find control_word at=15n
meas tran reset_sec     find sec_word     at=15n
meas tran reset_dp      find dp_word      at=15n
meas tran reset_dn      find dn_word      at=15n
echo "reset_control = $&reset_control"
echo "reset_sec = $&reset_sec"
echo "reset_dp = $&reset_dp"
echo "reset_dn = $&reset_dn"

* cycle 11 of the second conversion, 260 to 270.4 ns
meas tran late_control find control_word at=267n
meas tran late_sec     find sec_word     at=267n
meas tran late_dp      find dp_word      at=267n
meas tran late_dn      find dn_word      at=267n
echo "late_control = $&late_control"
echo "late_sec = $&late_sec"
echo "late_dp = $&late_dp"
echo "late_dn = $&late_dn"

* comp_en rises with cycle 2 of the first conversion, at 41.6 ns
meas tran clk_edge  when v(clk)=0.9     rise=5
meas tran comp_rise when v(comp_en)=0.9 rise=1
let clk_edge_ns  = clk_edge * 1e9
let comp_rise_ns = comp_rise * 1e9
let delay_ns     = comp_rise_ns - clk_edge_ns
echo "clk_edge_ns = $&clk_edge_ns"
echo "comp_rise_ns = $&comp_rise_ns"
echo "delay_ns = $&delay_ns"

* valid and code, the second pulse in cycle 1 of the third conversion
meas tran valid_1     when v(valid)=0.9 rise=1
meas tran valid_2     when v(valid)=0.9 rise=2
meas tran valid_2_end when v(valid)=0.9 fall=2
let valid_1_ns     = valid_1 * 1e9
let valid_2_ns     = valid_2 * 1e9
let valid_width_ns = (valid_2_end - valid_2) * 1e9
let at_code        = valid_2 + 5n
meas tran code find code_word at=$&at_code
echo "valid_1_ns = $&valid_1_ns"
echo "valid_2_ns = $&valid_2_ns"
echo "valid_width_ns = $&valid_width_ns"
echo "code = $&code"
.endc

.end
