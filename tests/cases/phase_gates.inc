* ============================================================================
* phase_gates.inc  ideal gate edges at the crossing times given
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and gates, 100 ps edges centred on each t_ time in ns
* ----------------------------------------------------------------------------
* The second conversion repeats the first 93.6 ns later. t_skew stands for
* the width of the control window.
.csparam phase_skew = {t_skew*1n}
vsupply    vdd       0 1.8
ven        en        0 pwl(0 1.8  {t_en_off*1n - 50p} 1.8  {t_en_off*1n + 50p} 0  {t_en_on*1n - 50p} 0  {t_en_on*1n + 50p} 1.8 {(t_en_off+93.6)*1n - 50p} 1.8  {(t_en_off+93.6)*1n + 50p} 0 {(t_en_on+93.6)*1n - 50p} 0  {(t_en_on+93.6)*1n + 50p} 1.8)
ven_b      en_b      0 pwl(0 0  {t_en_b_off*1n - 50p} 0  {t_en_b_off*1n + 50p} 1.8  {t_en_b_on*1n - 50p} 1.8  {t_en_b_on*1n + 50p} 0 {(t_en_b_off+93.6)*1n - 50p} 0  {(t_en_b_off+93.6)*1n + 50p} 1.8 {(t_en_b_on+93.6)*1n - 50p} 1.8  {(t_en_b_on+93.6)*1n + 50p} 0)
vsec_g0    sec_g0    0 pwl(0 0  {t_sec0_on*1n - 50p} 0  {t_sec0_on*1n + 50p} 1.8  {t_sec0_off*1n - 50p} 1.8  {t_sec0_off*1n + 50p} 0 {(t_sec0_on+93.6)*1n - 50p} 0  {(t_sec0_on+93.6)*1n + 50p} 1.8)
vsec_gb0   sec_gb0   0 pwl(0 1.8  {t_sec0_b_on*1n - 50p} 1.8  {t_sec0_b_on*1n + 50p} 0  {t_sec0_b_off*1n - 50p} 0  {t_sec0_b_off*1n + 50p} 1.8 {(t_sec0_b_on+93.6)*1n - 50p} 1.8  {(t_sec0_b_on+93.6)*1n + 50p} 0)
vsec_g7    sec_g7    0 pwl(0 0  {t_sec7_on*1n - 50p} 0  {t_sec7_on*1n + 50p} 1.8  {t_sec7_off*1n - 50p} 1.8  {t_sec7_off*1n + 50p} 0 {(t_sec7_on+93.6)*1n - 50p} 0  {(t_sec7_on+93.6)*1n + 50p} 1.8)
vsec_gb7   sec_gb7   0 pwl(0 1.8  {t_sec7_b_on*1n - 50p} 1.8  {t_sec7_b_on*1n + 50p} 0  {t_sec7_b_off*1n - 50p} 0  {t_sec7_b_off*1n + 50p} 1.8 {(t_sec7_b_on+93.6)*1n - 50p} 1.8  {(t_sec7_b_on+93.6)*1n + 50p} 0)
vshort_g   short_g   0 pwl(0 0  {t_short_on*1n - 50p} 0  {t_short_on*1n + 50p} 1.8  {t_short_off*1n - 50p} 1.8  {t_short_off*1n + 50p} 0  {t_equalize_on*1n - 50p} 0  {t_equalize_on*1n + 50p} 1.8  {t_equalize_off*1n - 50p} 1.8  {t_equalize_off*1n + 50p} 0 {(t_short_on+93.6)*1n - 50p} 0  {(t_short_on+93.6)*1n + 50p} 1.8)
vvcm_g     vcm_g     0 pwl(0 0  {t_vcm_on*1n - 50p} 0  {t_vcm_on*1n + 50p} 1.8  {t_vcm_off*1n - 50p} 1.8  {t_vcm_off*1n + 50p} 0 {(t_vcm_on+93.6)*1n - 50p} 0  {(t_vcm_on+93.6)*1n + 50p} 1.8)
vrep_g     rep_g     0 pwl(0 0  {t_rep_on*1n - 50p} 0  {t_rep_on*1n + 50p} 1.8  {t_rep_off*1n - 50p} 1.8  {t_rep_off*1n + 50p} 0 {(t_rep_on+93.6)*1n - 50p} 0  {(t_rep_on+93.6)*1n + 50p} 1.8)
vrep_gb    rep_gb    0 pwl(0 1.8  {t_rep_b_on*1n - 50p} 1.8  {t_rep_b_on*1n + 50p} 0  {t_rep_b_off*1n - 50p} 0  {t_rep_b_off*1n + 50p} 1.8 {(t_rep_b_on+93.6)*1n - 50p} 1.8  {(t_rep_b_on+93.6)*1n + 50p} 0)
vs_g       s_g       0 pwl(0 1.8  {t_s_off*1n - 50p} 1.8  {t_s_off*1n + 50p} 0  {t_s_on*1n - 50p} 0  {t_s_on*1n + 50p} 1.8)
vs_gb      s_gb      0 pwl(0 0  {t_s_b_off*1n - 50p} 0  {t_s_b_off*1n + 50p} 1.8  {t_s_b_on*1n - 50p} 1.8  {t_s_b_on*1n + 50p} 0)
vdpb0      dpb0      0 pwl(0 1.8  {t_dpb0_cycle2*1n - 50p} 1.8  {t_dpb0_cycle2*1n + 50p} 0  {t_dpb0_cycle3*1n - 50p} 0  {t_dpb0_cycle3*1n + 50p} 1.8  {t_dpb0_cycle6*1n - 50p} 1.8  {t_dpb0_cycle6*1n + 50p} 0)
vdnb0      dnb0      0 pwl(0 0  {t_dnb0_cycle2*1n - 50p} 0  {t_dnb0_cycle2*1n + 50p} 1.8  {t_dnb0_cycle3*1n - 50p} 1.8  {t_dnb0_cycle3*1n + 50p} 0)
vdpb7      dpb7      0 pwl(0 1.8  {t_dpb7_cycle2*1n - 50p} 1.8  {t_dpb7_cycle2*1n + 50p} 0  {34n - 50p} 0  {34n + 50p} 1.8)
vdnb7      dnb7      0 pwl(0 0  {t_dnb7_cycle2*1n - 50p} 0  {t_dnb7_cycle2*1n + 50p} 1.8  {34n - 50p} 1.8  {34n + 50p} 0)
vdpb14     dpb14     0 pwl(0 1.8  {t_dpb14_cycle6*1n - 50p} 1.8  {t_dpb14_cycle6*1n + 50p} 0)
vdpb15     dpb15     0 pwl(0 1.8  {t_dpb15_cycle6*1n - 50p} 1.8  {t_dpb15_cycle6*1n + 50p} 0)
vdnb14     dnb14     0 pwl(0 0  {t_dnb14_cycle6*1n - 50p} 0  {t_dnb14_cycle6*1n + 50p} 1.8)
vdnb15     dnb15     0 pwl(0 0  {t_dnb15_cycle6*1n - 50p} 0  {t_dnb15_cycle6*1n + 50p} 1.8)

* ----------------------------------------------------------------------------
* Gated comparator clock, one idle glitch in each window
* ----------------------------------------------------------------------------
vcomp_clk  comp_clk  0 pwl(0 0  9.9n 0  10n {glitch_early}  10.1n 0  {t_comp_clk_on*1n - 50p} 0  {t_comp_clk_on*1n + 50p} 1.8
+ {t_comp_clk_off*1n - 50p} 1.8  {t_comp_clk_off*1n + 50p} 0  69.9n 0  70n {glitch_late}  70.1n 0)
