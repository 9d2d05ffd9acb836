* ============================================================================
* behavioural_converter.spice  MSB decision with a set offset and trim
* ============================================================================

* Ideal stand-in of sar8_analog for the converter trim tests. The MSB
* decision is high when v(inp,inn) in mV exceeds offset_mv + offset_tc *
* (T - 27) - (code - 16) * strength_mv, and the control word is ignored.

.subckt sar8_analog inp inn vref clk trim0 trim1 trim2 trim3 trim4 decision
+ samp vcm_on short_on equalize s_on rep_on drv_en comp_en
+ sec0 sec1 sec2 sec3 sec4 sec5 sec6 sec7 sec8 sec9 sec10 sec11 sec12 sec13 sec14 sec15
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ vdda vss

* sampling capacitance behind the source impedance
Cp      inp vss 1p
Cn      inn vss 1p

* code from the trim pins
Bcode   code vss V = (v(trim0,vss) > v(vdda,vss) / 2 ? 1 : 0)
+                  + (v(trim1,vss) > v(vdda,vss) / 2 ? 2 : 0)
+                  + (v(trim2,vss) > v(vdda,vss) / 2 ? 4 : 0)
+                  + (v(trim3,vss) > v(vdda,vss) / 2 ? 8 : 0)
+                  + (v(trim4,vss) > v(vdda,vss) / 2 ? 16 : 0)

* offset in mV and decision
Boffset offset vss V = offset_mv + offset_tc * (temper - 27) - (v(code,vss) - 16) * strength_mv
Bdec    decision vss V = v(inp,inn) * 1000 > v(offset,vss) ? v(vdda,vss) : 0
.ends
