* ============================================================================
* phase.sp   non-overlap and gate delay of the phase generator
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, the generator on its own for its power
* ----------------------------------------------------------------------------
vsupply   vdd       0 {vdd}
vphase    vdd_phase 0 {vdd}
vlogic    vdd_logic 0 {vdd}
vreference vref     0 {vref}
vinput    mid       0 0.6

* ----------------------------------------------------------------------------
* Control word and clock through kit buffers, 100 ps edges
* ----------------------------------------------------------------------------
* Every control bit may leave the logic anywhere inside the clock-to-output
* window, so the bit that must act first is held back by the window's width.
* The first conversion delays drv_en in cycle 0 and the vcm switch and the
* short in cycle 2; the second, from 95.6 ns, delays the sections, the
* replica and samp instead, for the gaps that follow them. The spare unit
* (bits 14 and 15) moves only in cycle 6, as in sar8_control, because
* phase_gen holds it while S and the drivers are on.
.include benches/control_window.inc
.param skew = {(control_delay_max_ns - control_delay_min_ns)*1e-9}
.csparam phase_skew = {skew}
vclk clk_source 0 pulse(0 {vdd} 2n 0.1n 0.1n 5.1n 10.4n)
vsamp samp_source 0 pwl(0n 0 2n 0 2.1n {vdd} 22.8n {vdd} 22.9n 0 95.6n 0 95.7n {vdd} {116.4e-9+skew} {vdd} {116.5e-9+skew} 0)
vvcm_on vcm_on_source 0 pwl(0n 0 2n 0 2.1n {vdd} {22.8e-9+skew} {vdd} {22.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd} {116.4e-9+skew} {vdd} {116.5e-9+skew} 0)
vshort_on short_on_source 0 pwl(0n 0 2n 0 2.1n {vdd} {22.8e-9+skew} {vdd} {22.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd} {116.4e-9+skew} {vdd} {116.5e-9+skew} 0)
vequalize equalize_source 0 pwl(0n 0 74.8n 0 74.9n {vdd} 85.2n {vdd} 85.3n 0)
vs_on s_on_source 0 pwl(0n {vdd} {64.4e-9+skew} {vdd} {64.5e-9+skew} 0 74.8n 0 74.9n {vdd})
vrep_on rep_on_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vdrv_en drv_en_source 0 pwl(0n {vdd} {2e-9+skew} {vdd} {2.1e-9+skew} 0 22.8n 0 22.9n {vdd} {95.6e-9+skew} {vdd} {95.7e-9+skew} 0 116.4n 0 116.5n {vdd})
vcomp_en comp_en_source 0 pwl(0n {vdd} 2n {vdd} 2.1n 0 22.8n 0 22.9n {vdd} 64.4n {vdd} 64.5n 0 85.2n 0 85.3n {vdd} 95.6n {vdd} 95.7n 0 116.4n 0 116.5n {vdd})
vsec0 sec0_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec1 sec1_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec2 sec2_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec3 sec3_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec4 sec4_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec5 sec5_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec6 sec6_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec7 sec7_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec8 sec8_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec9 sec9_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec10 sec10_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec11 sec11_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec12 sec12_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec13 sec13_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec14 sec14_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vsec15 sec15_source 0 pwl(0n 0 2n 0 2.1n {vdd} {74.8e-9+skew} {vdd} {74.9e-9+skew} 0 {95.6e-9+skew} 0 {95.7e-9+skew} {vdd})
vdp0 dp0_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp1 dp1_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp2 dp2_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp3 dp3_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp4 dp4_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp5 dp5_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp6 dp6_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp7 dp7_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp8 dp8_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp9 dp9_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp10 dp10_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp11 dp11_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp12 dp12_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp13 dp13_source 0 pwl(0n 0 22.8n 0 22.9n {vdd} 33.2n {vdd} 33.3n 0 64.4n 0 64.5n {vdd})
vdp14 dp14_source 0 pwl(0n 0 64.4n 0 64.5n {vdd})
vdp15 dp15_source 0 pwl(0n 0 64.4n 0 64.5n {vdd})
vdn0 dn0_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn1 dn1_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn2 dn2_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn3 dn3_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn4 dn4_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn5 dn5_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn6 dn6_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn7 dn7_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn8 dn8_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn9 dn9_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn10 dn10_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn11 dn11_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn12 dn12_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn13 dn13_source 0 pwl(0n {vdd} 22.8n {vdd} 22.9n 0 33.2n 0 33.3n {vdd} 64.4n {vdd} 64.5n 0)
vdn14 dn14_source 0 pwl(0n {vdd} 64.4n {vdd} 64.5n 0)
vdn15 dn15_source 0 pwl(0n {vdd} 64.4n {vdd} 64.5n 0)
xbuffer_clk clk_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2
xbuffer_samp samp_source 0 0 vdd_logic vdd_logic samp sky130_fd_sc_hd__buf_2
xbuffer_vcm_on vcm_on_source 0 0 vdd_logic vdd_logic vcm_on sky130_fd_sc_hd__buf_2
xbuffer_short_on short_on_source 0 0 vdd_logic vdd_logic short_on sky130_fd_sc_hd__buf_2
xbuffer_equalize equalize_source 0 0 vdd_logic vdd_logic equalize sky130_fd_sc_hd__buf_2
xbuffer_s_on s_on_source 0 0 vdd_logic vdd_logic s_on sky130_fd_sc_hd__buf_2
xbuffer_rep_on rep_on_source 0 0 vdd_logic vdd_logic rep_on sky130_fd_sc_hd__buf_2
xbuffer_drv_en drv_en_source 0 0 vdd_logic vdd_logic drv_en sky130_fd_sc_hd__buf_2
xbuffer_comp_en comp_en_source 0 0 vdd_logic vdd_logic comp_en sky130_fd_sc_hd__buf_2
xbuffer_sec0 sec0_source 0 0 vdd_logic vdd_logic sec0 sky130_fd_sc_hd__buf_2
xbuffer_sec1 sec1_source 0 0 vdd_logic vdd_logic sec1 sky130_fd_sc_hd__buf_2
xbuffer_sec2 sec2_source 0 0 vdd_logic vdd_logic sec2 sky130_fd_sc_hd__buf_2
xbuffer_sec3 sec3_source 0 0 vdd_logic vdd_logic sec3 sky130_fd_sc_hd__buf_2
xbuffer_sec4 sec4_source 0 0 vdd_logic vdd_logic sec4 sky130_fd_sc_hd__buf_2
xbuffer_sec5 sec5_source 0 0 vdd_logic vdd_logic sec5 sky130_fd_sc_hd__buf_2
xbuffer_sec6 sec6_source 0 0 vdd_logic vdd_logic sec6 sky130_fd_sc_hd__buf_2
xbuffer_sec7 sec7_source 0 0 vdd_logic vdd_logic sec7 sky130_fd_sc_hd__buf_2
xbuffer_sec8 sec8_source 0 0 vdd_logic vdd_logic sec8 sky130_fd_sc_hd__buf_2
xbuffer_sec9 sec9_source 0 0 vdd_logic vdd_logic sec9 sky130_fd_sc_hd__buf_2
xbuffer_sec10 sec10_source 0 0 vdd_logic vdd_logic sec10 sky130_fd_sc_hd__buf_2
xbuffer_sec11 sec11_source 0 0 vdd_logic vdd_logic sec11 sky130_fd_sc_hd__buf_2
xbuffer_sec12 sec12_source 0 0 vdd_logic vdd_logic sec12 sky130_fd_sc_hd__buf_2
xbuffer_sec13 sec13_source 0 0 vdd_logic vdd_logic sec13 sky130_fd_sc_hd__buf_2
xbuffer_sec14 sec14_source 0 0 vdd_logic vdd_logic sec14 sky130_fd_sc_hd__buf_2
xbuffer_sec15 sec15_source 0 0 vdd_logic vdd_logic sec15 sky130_fd_sc_hd__buf_2
xbuffer_dp0 dp0_source 0 0 vdd_logic vdd_logic dp0 sky130_fd_sc_hd__buf_2
xbuffer_dp1 dp1_source 0 0 vdd_logic vdd_logic dp1 sky130_fd_sc_hd__buf_2
xbuffer_dp2 dp2_source 0 0 vdd_logic vdd_logic dp2 sky130_fd_sc_hd__buf_2
xbuffer_dp3 dp3_source 0 0 vdd_logic vdd_logic dp3 sky130_fd_sc_hd__buf_2
xbuffer_dp4 dp4_source 0 0 vdd_logic vdd_logic dp4 sky130_fd_sc_hd__buf_2
xbuffer_dp5 dp5_source 0 0 vdd_logic vdd_logic dp5 sky130_fd_sc_hd__buf_2
xbuffer_dp6 dp6_source 0 0 vdd_logic vdd_logic dp6 sky130_fd_sc_hd__buf_2
xbuffer_dp7 dp7_source 0 0 vdd_logic vdd_logic dp7 sky130_fd_sc_hd__buf_2
xbuffer_dp8 dp8_source 0 0 vdd_logic vdd_logic dp8 sky130_fd_sc_hd__buf_2
xbuffer_dp9 dp9_source 0 0 vdd_logic vdd_logic dp9 sky130_fd_sc_hd__buf_2
xbuffer_dp10 dp10_source 0 0 vdd_logic vdd_logic dp10 sky130_fd_sc_hd__buf_2
xbuffer_dp11 dp11_source 0 0 vdd_logic vdd_logic dp11 sky130_fd_sc_hd__buf_2
xbuffer_dp12 dp12_source 0 0 vdd_logic vdd_logic dp12 sky130_fd_sc_hd__buf_2
xbuffer_dp13 dp13_source 0 0 vdd_logic vdd_logic dp13 sky130_fd_sc_hd__buf_2
xbuffer_dp14 dp14_source 0 0 vdd_logic vdd_logic dp14 sky130_fd_sc_hd__buf_2
xbuffer_dp15 dp15_source 0 0 vdd_logic vdd_logic dp15 sky130_fd_sc_hd__buf_2
xbuffer_dn0 dn0_source 0 0 vdd_logic vdd_logic dn0 sky130_fd_sc_hd__buf_2
xbuffer_dn1 dn1_source 0 0 vdd_logic vdd_logic dn1 sky130_fd_sc_hd__buf_2
xbuffer_dn2 dn2_source 0 0 vdd_logic vdd_logic dn2 sky130_fd_sc_hd__buf_2
xbuffer_dn3 dn3_source 0 0 vdd_logic vdd_logic dn3 sky130_fd_sc_hd__buf_2
xbuffer_dn4 dn4_source 0 0 vdd_logic vdd_logic dn4 sky130_fd_sc_hd__buf_2
xbuffer_dn5 dn5_source 0 0 vdd_logic vdd_logic dn5 sky130_fd_sc_hd__buf_2
xbuffer_dn6 dn6_source 0 0 vdd_logic vdd_logic dn6 sky130_fd_sc_hd__buf_2
xbuffer_dn7 dn7_source 0 0 vdd_logic vdd_logic dn7 sky130_fd_sc_hd__buf_2
xbuffer_dn8 dn8_source 0 0 vdd_logic vdd_logic dn8 sky130_fd_sc_hd__buf_2
xbuffer_dn9 dn9_source 0 0 vdd_logic vdd_logic dn9 sky130_fd_sc_hd__buf_2
xbuffer_dn10 dn10_source 0 0 vdd_logic vdd_logic dn10 sky130_fd_sc_hd__buf_2
xbuffer_dn11 dn11_source 0 0 vdd_logic vdd_logic dn11 sky130_fd_sc_hd__buf_2
xbuffer_dn12 dn12_source 0 0 vdd_logic vdd_logic dn12 sky130_fd_sc_hd__buf_2
xbuffer_dn13 dn13_source 0 0 vdd_logic vdd_logic dn13 sky130_fd_sc_hd__buf_2
xbuffer_dn14 dn14_source 0 0 vdd_logic vdd_logic dn14 sky130_fd_sc_hd__buf_2
xbuffer_dn15 dn15_source 0 0 vdd_logic vdd_logic dn15 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Phase generator
* ----------------------------------------------------------------------------
xdut clk samp vcm_on short_on equalize s_on rep_on drv_en comp_en sec0 sec1 sec2 sec3 sec4 sec5 sec6
+ sec7 sec8 sec9 sec10 sec11 sec12 sec13 sec14 sec15 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10
+ dp11 dp12 dp13 dp14 dp15 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ samp_g samp_gb vcm_g short_g s_g s_gb rep_g rep_gb sec_g0 sec_g1 sec_g2 sec_g3 sec_g4 sec_g5 sec_g6
+ sec_g7 sec_g8 sec_g9 sec_g10 sec_g11 sec_g12 sec_g13 sec_g14 sec_g15 sec_gb0 sec_gb1 sec_gb2
+ sec_gb3 sec_gb4 sec_gb5 sec_gb6 sec_gb7 sec_gb8 sec_gb9 sec_gb10 sec_gb11 sec_gb12 sec_gb13
+ sec_gb14 sec_gb15 en en_b dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7 dpb8 dpb9 dpb10 dpb11 dpb12 dpb13
+ dpb14 dpb15 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnb10 dnb11 dnb12 dnb13 dnb14 dnb15
+ comp_clk vdd_phase 0 phase_gen

* ----------------------------------------------------------------------------
* Loads: sampling switches and plate drivers as cells, the rest estimated
* ----------------------------------------------------------------------------
xsample_p0_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p0_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p0_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p0_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p1_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p1_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p1_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p1_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p2_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p2_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p3_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p3_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p4_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p5_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p6_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p7_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p8_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p8_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p8_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p8_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p9_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p9_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p9_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p9_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p10_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p10_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p11_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p11_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p12_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p13_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p14_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_p15_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n0_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n0_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n0_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n0_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n1_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n1_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n1_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n1_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n2_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n2_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n3_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n3_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n4_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n5_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n6_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n7_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n8_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n8_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n8_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n8_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n9_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n9_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n9_2 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n9_3 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n10_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n10_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n11_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n11_1 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n12_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n13_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n14_0 mid mid samp_g samp_gb vdd 0 sample_switch
xsample_n15_0 mid mid samp_g samp_gb vdd 0 sample_switch
xdrive_p0_0 dpb0 en en_b plate_p0_0 vref vdd 0 plate_driver
cplate_p0_0 plate_p0_0 0 17f
xdrive_p0_1 dpb0 en en_b plate_p0_1 vref vdd 0 plate_driver
cplate_p0_1 plate_p0_1 0 17f
xdrive_p0_2 dpb0 en en_b plate_p0_2 vref vdd 0 plate_driver
cplate_p0_2 plate_p0_2 0 17f
xdrive_p0_3 dpb0 en en_b plate_p0_3 vref vdd 0 plate_driver
cplate_p0_3 plate_p0_3 0 17f
xdrive_p1_0 dpb1 en en_b plate_p1_0 vref vdd 0 plate_driver
cplate_p1_0 plate_p1_0 0 17f
xdrive_p1_1 dpb1 en en_b plate_p1_1 vref vdd 0 plate_driver
cplate_p1_1 plate_p1_1 0 17f
xdrive_p1_2 dpb1 en en_b plate_p1_2 vref vdd 0 plate_driver
cplate_p1_2 plate_p1_2 0 17f
xdrive_p1_3 dpb1 en en_b plate_p1_3 vref vdd 0 plate_driver
cplate_p1_3 plate_p1_3 0 17f
xdrive_p2_0 dpb2 en en_b plate_p2_0 vref vdd 0 plate_driver
cplate_p2_0 plate_p2_0 0 17f
xdrive_p2_1 dpb2 en en_b plate_p2_1 vref vdd 0 plate_driver
cplate_p2_1 plate_p2_1 0 17f
xdrive_p3_0 dpb3 en en_b plate_p3_0 vref vdd 0 plate_driver
cplate_p3_0 plate_p3_0 0 17f
xdrive_p3_1 dpb3 en en_b plate_p3_1 vref vdd 0 plate_driver
cplate_p3_1 plate_p3_1 0 17f
xdrive_p4_0 dpb4 en en_b plate_p4_0 vref vdd 0 plate_driver
cplate_p4_0 plate_p4_0 0 17f
xdrive_p5_0 dpb5 en en_b plate_p5_0 vref vdd 0 plate_driver
cplate_p5_0 plate_p5_0 0 17f
xdrive_p6_0 dpb6 en en_b plate_p6_0 vref vdd 0 plate_driver
cplate_p6_0 plate_p6_0 0 17f
xdrive_p7_0 dpb7 en en_b plate_p7_0 vref vdd 0 plate_driver
cplate_p7_0 plate_p7_0 0 17f
xdrive_p8_0 dpb8 en en_b plate_p8_0 vref vdd 0 plate_driver
cplate_p8_0 plate_p8_0 0 17f
xdrive_p8_1 dpb8 en en_b plate_p8_1 vref vdd 0 plate_driver
cplate_p8_1 plate_p8_1 0 17f
xdrive_p8_2 dpb8 en en_b plate_p8_2 vref vdd 0 plate_driver
cplate_p8_2 plate_p8_2 0 17f
xdrive_p8_3 dpb8 en en_b plate_p8_3 vref vdd 0 plate_driver
cplate_p8_3 plate_p8_3 0 17f
xdrive_p9_0 dpb9 en en_b plate_p9_0 vref vdd 0 plate_driver
cplate_p9_0 plate_p9_0 0 17f
xdrive_p9_1 dpb9 en en_b plate_p9_1 vref vdd 0 plate_driver
cplate_p9_1 plate_p9_1 0 17f
xdrive_p9_2 dpb9 en en_b plate_p9_2 vref vdd 0 plate_driver
cplate_p9_2 plate_p9_2 0 17f
xdrive_p9_3 dpb9 en en_b plate_p9_3 vref vdd 0 plate_driver
cplate_p9_3 plate_p9_3 0 17f
xdrive_p10_0 dpb10 en en_b plate_p10_0 vref vdd 0 plate_driver
cplate_p10_0 plate_p10_0 0 17f
xdrive_p10_1 dpb10 en en_b plate_p10_1 vref vdd 0 plate_driver
cplate_p10_1 plate_p10_1 0 17f
xdrive_p11_0 dpb11 en en_b plate_p11_0 vref vdd 0 plate_driver
cplate_p11_0 plate_p11_0 0 17f
xdrive_p11_1 dpb11 en en_b plate_p11_1 vref vdd 0 plate_driver
cplate_p11_1 plate_p11_1 0 17f
xdrive_p12_0 dpb12 en en_b plate_p12_0 vref vdd 0 plate_driver
cplate_p12_0 plate_p12_0 0 17f
xdrive_p13_0 dpb13 en en_b plate_p13_0 vref vdd 0 plate_driver
cplate_p13_0 plate_p13_0 0 17f
xdrive_p14_0 dpb14 en en_b plate_p14_0 vref vdd 0 plate_driver
cplate_p14_0 plate_p14_0 0 17f
xdrive_p15_0 dpb15 en en_b plate_p15_0 vref vdd 0 plate_driver
cplate_p15_0 plate_p15_0 0 17f
xdrive_n0_0 dnb0 en en_b plate_n0_0 vref vdd 0 plate_driver
cplate_n0_0 plate_n0_0 0 17f
xdrive_n0_1 dnb0 en en_b plate_n0_1 vref vdd 0 plate_driver
cplate_n0_1 plate_n0_1 0 17f
xdrive_n0_2 dnb0 en en_b plate_n0_2 vref vdd 0 plate_driver
cplate_n0_2 plate_n0_2 0 17f
xdrive_n0_3 dnb0 en en_b plate_n0_3 vref vdd 0 plate_driver
cplate_n0_3 plate_n0_3 0 17f
xdrive_n1_0 dnb1 en en_b plate_n1_0 vref vdd 0 plate_driver
cplate_n1_0 plate_n1_0 0 17f
xdrive_n1_1 dnb1 en en_b plate_n1_1 vref vdd 0 plate_driver
cplate_n1_1 plate_n1_1 0 17f
xdrive_n1_2 dnb1 en en_b plate_n1_2 vref vdd 0 plate_driver
cplate_n1_2 plate_n1_2 0 17f
xdrive_n1_3 dnb1 en en_b plate_n1_3 vref vdd 0 plate_driver
cplate_n1_3 plate_n1_3 0 17f
xdrive_n2_0 dnb2 en en_b plate_n2_0 vref vdd 0 plate_driver
cplate_n2_0 plate_n2_0 0 17f
xdrive_n2_1 dnb2 en en_b plate_n2_1 vref vdd 0 plate_driver
cplate_n2_1 plate_n2_1 0 17f
xdrive_n3_0 dnb3 en en_b plate_n3_0 vref vdd 0 plate_driver
cplate_n3_0 plate_n3_0 0 17f
xdrive_n3_1 dnb3 en en_b plate_n3_1 vref vdd 0 plate_driver
cplate_n3_1 plate_n3_1 0 17f
xdrive_n4_0 dnb4 en en_b plate_n4_0 vref vdd 0 plate_driver
cplate_n4_0 plate_n4_0 0 17f
xdrive_n5_0 dnb5 en en_b plate_n5_0 vref vdd 0 plate_driver
cplate_n5_0 plate_n5_0 0 17f
xdrive_n6_0 dnb6 en en_b plate_n6_0 vref vdd 0 plate_driver
cplate_n6_0 plate_n6_0 0 17f
xdrive_n7_0 dnb7 en en_b plate_n7_0 vref vdd 0 plate_driver
cplate_n7_0 plate_n7_0 0 17f
xdrive_n8_0 dnb8 en en_b plate_n8_0 vref vdd 0 plate_driver
cplate_n8_0 plate_n8_0 0 17f
xdrive_n8_1 dnb8 en en_b plate_n8_1 vref vdd 0 plate_driver
cplate_n8_1 plate_n8_1 0 17f
xdrive_n8_2 dnb8 en en_b plate_n8_2 vref vdd 0 plate_driver
cplate_n8_2 plate_n8_2 0 17f
xdrive_n8_3 dnb8 en en_b plate_n8_3 vref vdd 0 plate_driver
cplate_n8_3 plate_n8_3 0 17f
xdrive_n9_0 dnb9 en en_b plate_n9_0 vref vdd 0 plate_driver
cplate_n9_0 plate_n9_0 0 17f
xdrive_n9_1 dnb9 en en_b plate_n9_1 vref vdd 0 plate_driver
cplate_n9_1 plate_n9_1 0 17f
xdrive_n9_2 dnb9 en en_b plate_n9_2 vref vdd 0 plate_driver
cplate_n9_2 plate_n9_2 0 17f
xdrive_n9_3 dnb9 en en_b plate_n9_3 vref vdd 0 plate_driver
cplate_n9_3 plate_n9_3 0 17f
xdrive_n10_0 dnb10 en en_b plate_n10_0 vref vdd 0 plate_driver
cplate_n10_0 plate_n10_0 0 17f
xdrive_n10_1 dnb10 en en_b plate_n10_1 vref vdd 0 plate_driver
cplate_n10_1 plate_n10_1 0 17f
xdrive_n11_0 dnb11 en en_b plate_n11_0 vref vdd 0 plate_driver
cplate_n11_0 plate_n11_0 0 17f
xdrive_n11_1 dnb11 en en_b plate_n11_1 vref vdd 0 plate_driver
cplate_n11_1 plate_n11_1 0 17f
xdrive_n12_0 dnb12 en en_b plate_n12_0 vref vdd 0 plate_driver
cplate_n12_0 plate_n12_0 0 17f
xdrive_n13_0 dnb13 en en_b plate_n13_0 vref vdd 0 plate_driver
cplate_n13_0 plate_n13_0 0 17f
xdrive_n14_0 dnb14 en en_b plate_n14_0 vref vdd 0 plate_driver
cplate_n14_0 plate_n14_0 0 17f
xdrive_n15_0 dnb15 en en_b plate_n15_0 vref vdd 0 plate_driver
cplate_n15_0 plate_n15_0 0 17f
csection_g0  sec_g0  0 21f
csection_gb0 sec_gb0 0 21f
csection_g1  sec_g1  0 21f
csection_gb1 sec_gb1 0 21f
csection_g2  sec_g2  0 13f
csection_gb2 sec_gb2 0 13f
csection_g3  sec_g3  0 13f
csection_gb3 sec_gb3 0 13f
csection_g4  sec_g4  0 9f
csection_gb4 sec_gb4 0 9f
csection_g5  sec_g5  0 9f
csection_gb5 sec_gb5 0 9f
csection_g6  sec_g6  0 9f
csection_gb6 sec_gb6 0 9f
csection_g7  sec_g7  0 9f
csection_gb7 sec_gb7 0 9f
csection_g8  sec_g8  0 21f
csection_gb8 sec_gb8 0 21f
csection_g9  sec_g9  0 21f
csection_gb9 sec_gb9 0 21f
csection_g10  sec_g10  0 13f
csection_gb10 sec_gb10 0 13f
csection_g11  sec_g11  0 13f
csection_gb11 sec_gb11 0 13f
csection_g12  sec_g12  0 9f
csection_gb12 sec_gb12 0 9f
csection_g13  sec_g13  0 9f
csection_gb13 sec_gb13 0 9f
csection_g14  sec_g14  0 9f
csection_gb14 sec_gb14 0 9f
csection_g15  sec_g15  0 9f
csection_gb15 sec_gb15 0 9f
cs_g      s_g      0 20f
cs_gb     s_gb     0 20f
crep_g    rep_g    0 10f
crep_gb   rep_gb   0 10f
cvcm_g    vcm_g    0 20f
cshort_g  short_g  0 20f
ccomp_clk comp_clk 0 30f

.control
set num_threads=1
save i(vphase) v(comp_clk) v(dnb0) v(dnb7) v(dnb14) v(dnb15) v(dpb0) v(dpb7) v(dpb14) v(dpb15) v(en) v(en_b) v(rep_g) v(rep_gb) v(s_g) v(s_gb) v(samp_g) v(samp_gb) v(sec_g0) v(sec_g7) v(sec_gb0) v(sec_gb7) v(short_g) v(vcm_g) v(vdd)
tran 20p 121n
.endc

.include benches/phase_measure.inc

.end
