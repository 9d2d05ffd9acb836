* ============================================================================
* blocks_stand_in.spice  comparator and phase generator of known timing
* ============================================================================

* Ideal stand-ins for the comparator deck of the block runs. The comparator
* clock follows clk inverted through 1 kOhm into 0.1 pF, so it crosses half
* the supply 69.3 ps after clk. Each first-stage output integrates i0 / 2
* plus gm / 2 of the differential input into 10 fF, so its mean reaches
* 0.4 V 0.4 ns after the clock edge. The output moves toward the sign of
* the first stage through 1 kOhm into 1 pF while the clock is high, and
* crosses half the supply 0.693 ns after the edge. The noise of a 10 kOhm
* resistor is copied into each first-stage output, which gives
* sqrt(2 * 4kT / 10k) / gm = 1.82 nV/rtHz at the input at 27 C.

.subckt phase_gen clk samp vcm_on short_on equalize s_on rep_on drv_en comp_en sec0 sec1 sec2
+ sec3 sec4 sec5 sec6 sec7 sec8 sec9 sec10 sec11 sec12 sec13 sec14 sec15 dp0 dp1 dp2 dp3 dp4
+ dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dn10 dn11 dn12 dn13 dn14 dn15 samp_g samp_gb vcm_g short_g s_g s_gb rep_g rep_gb sec_g0 sec_g1
+ sec_g2 sec_g3 sec_g4 sec_g5 sec_g6 sec_g7 sec_g8 sec_g9 sec_g10 sec_g11 sec_g12 sec_g13 sec_g14
+ sec_g15 sec_gb0 sec_gb1 sec_gb2 sec_gb3 sec_gb4 sec_gb5 sec_gb6 sec_gb7 sec_gb8 sec_gb9 sec_gb10
+ sec_gb11 sec_gb12 sec_gb13 sec_gb14 sec_gb15 en en_b dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7
+ dpb8 dpb9 dpb10 dpb11 dpb12 dpb13 dpb14 dpb15 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8
+ dnb9 dnb10 dnb11 dnb12 dnb13 dnb14 dnb15 comp_clk vdd vss
Bgate clk_gate vss V = (v(comp_en,vss) > v(vdd,vss) / 2) && (v(clk,vss) < v(vdd,vss) / 2) ? v(vdd,vss) : 0
Rclk  clk_gate comp_clk 1k
Cclk  comp_clk vss 0.1p
.ends

.subckt comparator inp inn clk trim0 trim1 trim2 trim3 trim4 vref out out_b vdd vss
.param i0 = 20u gm = 1m
Bip  vss dp I = v(clk,vss) > v(vdd,vss) / 2 ? i0 / 2 + gm / 2 * v(inp,inn) : 0
Bin  vss dn I = v(clk,vss) > v(vdd,vss) / 2 ? i0 / 2 - gm / 2 * v(inp,inn) : 0
Brp  dp vss I = v(clk,vss) > v(vdd,vss) / 2 ? 0 : v(dp,vss) / 1k
Brn  dn vss I = v(clk,vss) > v(vdd,vss) / 2 ? 0 : v(dn,vss) / 1k
Cdp  dp vss 10f
Cdn  dn vss 10f

* resistor noise copied into the first stage, no current at DC
Rnp  noise_p vss 10k
Vnp  noise_p vss 0
Fnp  vss dp Vnp 1
Rnn  noise_n vss 10k
Vnn  noise_n vss 0
Fnn  vss dn Vnn 1

* output held through reset
Bq   vss q I = v(clk,vss) > v(vdd,vss) / 2 ? ((v(dp,dn) > 0 ? v(vdd,vss) : 0) - v(q,vss)) / 1k : 0
Cq   q vss 1p
Rq   q vss 1g
Bout   out   vss V = v(q,vss)
Bout_b out_b vss V = v(vdd,vss) - v(q,vss)
.ends

* ----------------------------------------------------------------------------
* Kit parts of the surroundings
* ----------------------------------------------------------------------------
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
R1 r0 r1 3k
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
C1 c0 c1 16f
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Bx X VGND V = v(A,VGND) > v(VPWR,VGND) / 2 ? v(VPWR,VGND) : 0
.ends

.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
Bx X VGND V = v(A,VGND) > v(VPWR,VGND) / 2 ? v(VPWR,VGND) : 0
.ends
