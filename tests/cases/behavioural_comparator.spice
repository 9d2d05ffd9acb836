* ============================================================================
* behavioural_comparator.spice  comparator with a set offset and trim
* ============================================================================

* Ideal stand-ins for the trim measurement tests. The offset in mV is
* offset_mv + offset_tc * (T - 27) - (code - 16) * strength, with a strength
* of strength_mv * (1 + strength_tc * (T - 27) + strength_vc * (vdd - 1.8)).

.subckt comparator inp inn clk trim0 trim1 trim2 trim3 trim4 vref out out_b vdd vss

* code from the trim pins
Bcode   code vss V = (v(trim0,vss) > v(vdd,vss) / 2 ? 1 : 0)
+                  + (v(trim1,vss) > v(vdd,vss) / 2 ? 2 : 0)
+                  + (v(trim2,vss) > v(vdd,vss) / 2 ? 4 : 0)
+                  + (v(trim3,vss) > v(vdd,vss) / 2 ? 8 : 0)
+                  + (v(trim4,vss) > v(vdd,vss) / 2 ? 16 : 0)

* offset in mV
Boffset offset vss V = offset_mv + offset_tc * (temper - 27)
+                    - (v(code,vss) - 16) * strength_mv
+                    * (1 + strength_tc * (temper - 27) + strength_vc * (v(vdd,vss) - 1.8))

* decision
Bout    out   vss V = v(inp,inn) * 1000 > v(offset,vss) ? v(vdd,vss) : 0
Bout_b  out_b vss V = v(inp,inn) * 1000 > v(offset,vss) ? 0 : v(vdd,vss)

* bias current with a temperature coefficient
Rbias   vdd vss 200k tc1=4e-3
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
