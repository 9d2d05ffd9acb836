* ============================================================================
* sar8_analog.spice  analog core of sar8, both sides
* ============================================================================

.subckt sar8_analog inp inn vref clk trim0 trim1 trim2 trim3 trim4 decision
+ samp vcm_on short_on equalize s_on rep_on drv_en comp_en
+ sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 sec8 sec9 sec10 sec11 sec12 sec13 sec14 sec15
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ vdda vss

* ----------------------------------------------------------------------------
* phase generator
* ----------------------------------------------------------------------------
xphase clk samp vcm_on short_on equalize s_on rep_on drv_en comp_en
+ sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 sec8 sec9 sec10 sec11 sec12 sec13 sec14 sec15
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ samp_g samp_gb vcm_g short_g s_g s_gb rep_g rep_gb
+ sec_g0 sec_g1 sec_g2 sec_g3 sec_g4 sec_g5 sec_g6 sec_g7 sec_g8 sec_g9 sec_g10 sec_g11 sec_g12 sec_g13 sec_g14 sec_g15
+ sec_gb0 sec_gb1 sec_gb2 sec_gb3 sec_gb4 sec_gb5 sec_gb6 sec_gb7 sec_gb8 sec_gb9 sec_gb10 sec_gb11 sec_gb12 sec_gb13 sec_gb14 sec_gb15
+ en en_b
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 dpb7 dpb8 dpb9 dpb10 dpb11 dpb12 dpb13 dpb14 dpb15
+ dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnb10 dnb11 dnb12 dnb13 dnb14 dnb15
+ comp_clk vdda vss phase_gen

* ----------------------------------------------------------------------------
* split arrays, both sides
* ----------------------------------------------------------------------------
xarray bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ x_p x_n vcm
+ sec_g0 sec_g1 sec_g2 sec_g3 sec_g4 sec_g5 sec_g6 sec_g7 sec_g8 sec_g9 sec_g10 sec_g11 sec_g12 sec_g13 sec_g14 sec_g15
+ sec_gb0 sec_gb1 sec_gb2 sec_gb3 sec_gb4 sec_gb5 sec_gb6 sec_gb7 sec_gb8 sec_gb9 sec_gb10 sec_gb11 sec_gb12 sec_gb13 sec_gb14 sec_gb15
+ s_g s_gb short_g vcm_g rep_g rep_gb vdda vss split_array

* ----------------------------------------------------------------------------
* comparator, decision high when the input is above the DAC level
* ----------------------------------------------------------------------------
xcomp x_n x_p comp_clk trim0 trim1 trim2 trim3 trim4 vref decision decision_b vdda vss comparator

* ----------------------------------------------------------------------------
* top-plate common mode
* ----------------------------------------------------------------------------
xvcm vref vcm vss vcm_divider

* ----------------------------------------------------------------------------
* sampling switches, P side, one a unit
* ----------------------------------------------------------------------------
xsample_p0_0 inp bp0 samp_g samp_gb vdda vss sample_switch
xsample_p0_1 inp bp0 samp_g samp_gb vdda vss sample_switch
xsample_p0_2 inp bp0 samp_g samp_gb vdda vss sample_switch
xsample_p0_3 inp bp0 samp_g samp_gb vdda vss sample_switch
xsample_p1_0 inp bp1 samp_g samp_gb vdda vss sample_switch
xsample_p1_1 inp bp1 samp_g samp_gb vdda vss sample_switch
xsample_p1_2 inp bp1 samp_g samp_gb vdda vss sample_switch
xsample_p1_3 inp bp1 samp_g samp_gb vdda vss sample_switch
xsample_p2_0 inp bp2 samp_g samp_gb vdda vss sample_switch
xsample_p2_1 inp bp2 samp_g samp_gb vdda vss sample_switch
xsample_p3_0 inp bp3 samp_g samp_gb vdda vss sample_switch
xsample_p3_1 inp bp3 samp_g samp_gb vdda vss sample_switch
xsample_p4_0 inp bp4 samp_g samp_gb vdda vss sample_switch
xsample_p5_0 inp bp5 samp_g samp_gb vdda vss sample_switch
xsample_p6_0 inp bp6 samp_g samp_gb vdda vss sample_switch
xsample_p7_0 inp bp7 samp_g samp_gb vdda vss sample_switch
xsample_p8_0 inp bp8 samp_g samp_gb vdda vss sample_switch
xsample_p8_1 inp bp8 samp_g samp_gb vdda vss sample_switch
xsample_p8_2 inp bp8 samp_g samp_gb vdda vss sample_switch
xsample_p8_3 inp bp8 samp_g samp_gb vdda vss sample_switch
xsample_p9_0 inp bp9 samp_g samp_gb vdda vss sample_switch
xsample_p9_1 inp bp9 samp_g samp_gb vdda vss sample_switch
xsample_p9_2 inp bp9 samp_g samp_gb vdda vss sample_switch
xsample_p9_3 inp bp9 samp_g samp_gb vdda vss sample_switch
xsample_p10_0 inp bp10 samp_g samp_gb vdda vss sample_switch
xsample_p10_1 inp bp10 samp_g samp_gb vdda vss sample_switch
xsample_p11_0 inp bp11 samp_g samp_gb vdda vss sample_switch
xsample_p11_1 inp bp11 samp_g samp_gb vdda vss sample_switch
xsample_p12_0 inp bp12 samp_g samp_gb vdda vss sample_switch
xsample_p13_0 inp bp13 samp_g samp_gb vdda vss sample_switch
xsample_p14_0 inp bp14 samp_g samp_gb vdda vss sample_switch
xsample_p15_0 inp bp15 samp_g samp_gb vdda vss sample_switch

* ----------------------------------------------------------------------------
* plate drivers, P side, one a unit
* ----------------------------------------------------------------------------
xdrive_p0_0 dpb0 en en_b bp0 vref vdda vss plate_driver
xdrive_p0_1 dpb0 en en_b bp0 vref vdda vss plate_driver
xdrive_p0_2 dpb0 en en_b bp0 vref vdda vss plate_driver
xdrive_p0_3 dpb0 en en_b bp0 vref vdda vss plate_driver
xdrive_p1_0 dpb1 en en_b bp1 vref vdda vss plate_driver
xdrive_p1_1 dpb1 en en_b bp1 vref vdda vss plate_driver
xdrive_p1_2 dpb1 en en_b bp1 vref vdda vss plate_driver
xdrive_p1_3 dpb1 en en_b bp1 vref vdda vss plate_driver
xdrive_p2_0 dpb2 en en_b bp2 vref vdda vss plate_driver
xdrive_p2_1 dpb2 en en_b bp2 vref vdda vss plate_driver
xdrive_p3_0 dpb3 en en_b bp3 vref vdda vss plate_driver
xdrive_p3_1 dpb3 en en_b bp3 vref vdda vss plate_driver
xdrive_p4_0 dpb4 en en_b bp4 vref vdda vss plate_driver
xdrive_p5_0 dpb5 en en_b bp5 vref vdda vss plate_driver
xdrive_p6_0 dpb6 en en_b bp6 vref vdda vss plate_driver
xdrive_p7_0 dpb7 en en_b bp7 vref vdda vss plate_driver
xdrive_p8_0 dpb8 en en_b bp8 vref vdda vss plate_driver
xdrive_p8_1 dpb8 en en_b bp8 vref vdda vss plate_driver
xdrive_p8_2 dpb8 en en_b bp8 vref vdda vss plate_driver
xdrive_p8_3 dpb8 en en_b bp8 vref vdda vss plate_driver
xdrive_p9_0 dpb9 en en_b bp9 vref vdda vss plate_driver
xdrive_p9_1 dpb9 en en_b bp9 vref vdda vss plate_driver
xdrive_p9_2 dpb9 en en_b bp9 vref vdda vss plate_driver
xdrive_p9_3 dpb9 en en_b bp9 vref vdda vss plate_driver
xdrive_p10_0 dpb10 en en_b bp10 vref vdda vss plate_driver
xdrive_p10_1 dpb10 en en_b bp10 vref vdda vss plate_driver
xdrive_p11_0 dpb11 en en_b bp11 vref vdda vss plate_driver
xdrive_p11_1 dpb11 en en_b bp11 vref vdda vss plate_driver
xdrive_p12_0 dpb12 en en_b bp12 vref vdda vss plate_driver
xdrive_p13_0 dpb13 en en_b bp13 vref vdda vss plate_driver
xdrive_p14_0 dpb14 en en_b bp14 vref vdda vss plate_driver
xdrive_p15_0 dpb15 en en_b bp15 vref vdda vss plate_driver

* ----------------------------------------------------------------------------
* sampling switches, N side, one a unit
* ----------------------------------------------------------------------------
xsample_n0_0 inn bn0 samp_g samp_gb vdda vss sample_switch
xsample_n0_1 inn bn0 samp_g samp_gb vdda vss sample_switch
xsample_n0_2 inn bn0 samp_g samp_gb vdda vss sample_switch
xsample_n0_3 inn bn0 samp_g samp_gb vdda vss sample_switch
xsample_n1_0 inn bn1 samp_g samp_gb vdda vss sample_switch
xsample_n1_1 inn bn1 samp_g samp_gb vdda vss sample_switch
xsample_n1_2 inn bn1 samp_g samp_gb vdda vss sample_switch
xsample_n1_3 inn bn1 samp_g samp_gb vdda vss sample_switch
xsample_n2_0 inn bn2 samp_g samp_gb vdda vss sample_switch
xsample_n2_1 inn bn2 samp_g samp_gb vdda vss sample_switch
xsample_n3_0 inn bn3 samp_g samp_gb vdda vss sample_switch
xsample_n3_1 inn bn3 samp_g samp_gb vdda vss sample_switch
xsample_n4_0 inn bn4 samp_g samp_gb vdda vss sample_switch
xsample_n5_0 inn bn5 samp_g samp_gb vdda vss sample_switch
xsample_n6_0 inn bn6 samp_g samp_gb vdda vss sample_switch
xsample_n7_0 inn bn7 samp_g samp_gb vdda vss sample_switch
xsample_n8_0 inn bn8 samp_g samp_gb vdda vss sample_switch
xsample_n8_1 inn bn8 samp_g samp_gb vdda vss sample_switch
xsample_n8_2 inn bn8 samp_g samp_gb vdda vss sample_switch
xsample_n8_3 inn bn8 samp_g samp_gb vdda vss sample_switch
xsample_n9_0 inn bn9 samp_g samp_gb vdda vss sample_switch
xsample_n9_1 inn bn9 samp_g samp_gb vdda vss sample_switch
xsample_n9_2 inn bn9 samp_g samp_gb vdda vss sample_switch
xsample_n9_3 inn bn9 samp_g samp_gb vdda vss sample_switch
xsample_n10_0 inn bn10 samp_g samp_gb vdda vss sample_switch
xsample_n10_1 inn bn10 samp_g samp_gb vdda vss sample_switch
xsample_n11_0 inn bn11 samp_g samp_gb vdda vss sample_switch
xsample_n11_1 inn bn11 samp_g samp_gb vdda vss sample_switch
xsample_n12_0 inn bn12 samp_g samp_gb vdda vss sample_switch
xsample_n13_0 inn bn13 samp_g samp_gb vdda vss sample_switch
xsample_n14_0 inn bn14 samp_g samp_gb vdda vss sample_switch
xsample_n15_0 inn bn15 samp_g samp_gb vdda vss sample_switch

* ----------------------------------------------------------------------------
* plate drivers, N side, one a unit
* ----------------------------------------------------------------------------
xdrive_n0_0 dnb0 en en_b bn0 vref vdda vss plate_driver
xdrive_n0_1 dnb0 en en_b bn0 vref vdda vss plate_driver
xdrive_n0_2 dnb0 en en_b bn0 vref vdda vss plate_driver
xdrive_n0_3 dnb0 en en_b bn0 vref vdda vss plate_driver
xdrive_n1_0 dnb1 en en_b bn1 vref vdda vss plate_driver
xdrive_n1_1 dnb1 en en_b bn1 vref vdda vss plate_driver
xdrive_n1_2 dnb1 en en_b bn1 vref vdda vss plate_driver
xdrive_n1_3 dnb1 en en_b bn1 vref vdda vss plate_driver
xdrive_n2_0 dnb2 en en_b bn2 vref vdda vss plate_driver
xdrive_n2_1 dnb2 en en_b bn2 vref vdda vss plate_driver
xdrive_n3_0 dnb3 en en_b bn3 vref vdda vss plate_driver
xdrive_n3_1 dnb3 en en_b bn3 vref vdda vss plate_driver
xdrive_n4_0 dnb4 en en_b bn4 vref vdda vss plate_driver
xdrive_n5_0 dnb5 en en_b bn5 vref vdda vss plate_driver
xdrive_n6_0 dnb6 en en_b bn6 vref vdda vss plate_driver
xdrive_n7_0 dnb7 en en_b bn7 vref vdda vss plate_driver
xdrive_n8_0 dnb8 en en_b bn8 vref vdda vss plate_driver
xdrive_n8_1 dnb8 en en_b bn8 vref vdda vss plate_driver
xdrive_n8_2 dnb8 en en_b bn8 vref vdda vss plate_driver
xdrive_n8_3 dnb8 en en_b bn8 vref vdda vss plate_driver
xdrive_n9_0 dnb9 en en_b bn9 vref vdda vss plate_driver
xdrive_n9_1 dnb9 en en_b bn9 vref vdda vss plate_driver
xdrive_n9_2 dnb9 en en_b bn9 vref vdda vss plate_driver
xdrive_n9_3 dnb9 en en_b bn9 vref vdda vss plate_driver
xdrive_n10_0 dnb10 en en_b bn10 vref vdda vss plate_driver
xdrive_n10_1 dnb10 en en_b bn10 vref vdda vss plate_driver
xdrive_n11_0 dnb11 en en_b bn11 vref vdda vss plate_driver
xdrive_n11_1 dnb11 en en_b bn11 vref vdda vss plate_driver
xdrive_n12_0 dnb12 en en_b bn12 vref vdda vss plate_driver
xdrive_n13_0 dnb13 en en_b bn13 vref vdda vss plate_driver
xdrive_n14_0 dnb14 en en_b bn14 vref vdda vss plate_driver
xdrive_n15_0 dnb15 en en_b bn15 vref vdda vss plate_driver

.ends sar8_analog
