* ============================================================================
* phase_stuck.sp  s_g that never switches
* ============================================================================

.param t_en_off=2.45 t_en_b_off=2.35 t_sec0_on=2.70 t_sec0_b_on=2.80
.param t_sec7_on=2.78 t_sec7_b_on=2.76 t_short_on=2.74 t_vcm_on=2.72
.param t_rep_on=2.82 t_rep_b_on=2.90 t_samp_on=3.40 t_samp_b_on=3.30
.param t_vcm_off=23.20 t_short_off=23.10 t_samp_off=23.40 t_samp_b_off=23.50
.param t_en_on=23.80 t_en_b_on=23.90 t_dpb0_cycle2=23.55 t_dnb0_cycle2=23.60
.param t_dpb7_cycle2=23.50 t_dnb7_cycle2=23.45 t_comp_clk_on=28.30 t_comp_clk_off=33.45
.param t_dpb0_cycle3=34.00 t_dnb0_cycle3=33.95 t_s_off=200.00 t_s_b_off=64.80
.param t_dpb0_cycle6=65.15 t_dpb14_cycle6=65.15 t_dpb15_cycle6=65.25
.param t_dnb14_cycle6=65.30 t_dnb15_cycle6=65.20 t_sec0_off=75.15
.param t_sec0_b_off=75.05 t_sec7_off=75.00 t_sec7_b_off=75.02 t_rep_off=75.10
.param t_rep_b_off=75.08 t_s_on=210.00 t_s_b_on=75.70 t_equalize_on=75.65
.param t_equalize_off=80.50
.param glitch_early=0.3 glitch_late=0.1 t_skew=0

.include phase_gates.inc

* samp pair
vsamp_g    samp_g    0 pwl(0 0  {t_samp_on*1n - 50p} 0  {t_samp_on*1n + 50p} 1.8  {t_samp_off*1n - 50p} 1.8  {t_samp_off*1n + 50p} 0  {(t_samp_on+93.6)*1n - 50p} 0  {(t_samp_on+93.6)*1n + 50p} 1.8  {(t_samp_off+93.6)*1n - 50p} 1.8  {(t_samp_off+93.6)*1n + 50p} 0)
vsamp_gb   samp_gb   0 pwl(0 1.8  {t_samp_b_on*1n - 50p} 1.8  {t_samp_b_on*1n + 50p} 0  {t_samp_b_off*1n - 50p} 0  {t_samp_b_off*1n + 50p} 1.8  {(t_samp_b_on+93.6)*1n - 50p} 1.8  {(t_samp_b_on+93.6)*1n + 50p} 0  {(t_samp_b_off+93.6)*1n - 50p} 0  {(t_samp_b_off+93.6)*1n + 50p} 1.8)

* supply load
vphase     vdd_phase 0 1.8
rphase     vdd_phase 0 18k

.control
set num_threads=1
save i(vphase) v(comp_clk) v(dnb0) v(dnb7) v(dnb14) v(dnb15) v(dpb0) v(dpb7) v(dpb14) v(dpb15) v(en) v(en_b) v(rep_g) v(rep_gb) v(s_g) v(s_gb) v(samp_g) v(samp_gb) v(sec_g0) v(sec_g7) v(sec_gb0) v(sec_gb7) v(short_g) v(vcm_g) v(vdd)
tran 20p 121n
.endc

.include ../../benches/phase_measure.inc

.end
