* ============================================================================
* phase_measure.inc  gaps, delays and power of the phase generator
* ============================================================================

.control
* ----------------------------------------------------------------------------
* Gate edges at half supply, each in its own window
* ----------------------------------------------------------------------------
let half = v(vdd)[0]/2
let en_off = -1
meas tran en_off when v(en)=$&half fall=1 from=2n to=6n
let en_b_off = -1
meas tran en_b_off when v(en_b)=$&half rise=1 from=2n to=6n
let sec0_on = -1
meas tran sec0_on when v(sec_g0)=$&half rise=1 from=2n to=6n
let sec0_b_on = -1
meas tran sec0_b_on when v(sec_gb0)=$&half fall=1 from=2n to=6n
let sec7_on = -1
meas tran sec7_on when v(sec_g7)=$&half rise=1 from=2n to=6n
let sec7_b_on = -1
meas tran sec7_b_on when v(sec_gb7)=$&half fall=1 from=2n to=6n
let short_on = -1
meas tran short_on when v(short_g)=$&half rise=1 from=2n to=6n
let vcm_on = -1
meas tran vcm_on when v(vcm_g)=$&half rise=1 from=2n to=6n
let rep_on = -1
meas tran rep_on when v(rep_g)=$&half rise=1 from=2n to=6n
let rep_b_on = -1
meas tran rep_b_on when v(rep_gb)=$&half fall=1 from=2n to=6n
let samp_on = -1
meas tran samp_on when v(samp_g)=$&half rise=1 from=2n to=6n
let samp_b_on = -1
meas tran samp_b_on when v(samp_gb)=$&half fall=1 from=2n to=6n
let vcm_off = -1
meas tran vcm_off when v(vcm_g)=$&half fall=1 from=22.8n to=26.8n
let short_off = -1
meas tran short_off when v(short_g)=$&half fall=1 from=22.8n to=26.8n
let samp_off = -1
meas tran samp_off when v(samp_g)=$&half fall=1 from=22.8n to=26.8n
let samp_b_off = -1
meas tran samp_b_off when v(samp_gb)=$&half rise=1 from=22.8n to=26.8n
let en_on = -1
meas tran en_on when v(en)=$&half rise=1 from=22.8n to=26.8n
let en_b_on = -1
meas tran en_b_on when v(en_b)=$&half fall=1 from=22.8n to=26.8n
let dpb0_cycle2 = -1
meas tran dpb0_cycle2 when v(dpb0)=$&half fall=1 from=22.8n to=26.8n
let dnb0_cycle2 = -1
meas tran dnb0_cycle2 when v(dnb0)=$&half rise=1 from=22.8n to=26.8n
let dpb7_cycle2 = -1
meas tran dpb7_cycle2 when v(dpb7)=$&half fall=1 from=22.8n to=26.8n
let dnb7_cycle2 = -1
meas tran dnb7_cycle2 when v(dnb7)=$&half rise=1 from=22.8n to=26.8n
let comp_clk_on = -1
meas tran comp_clk_on when v(comp_clk)=$&half rise=1 from=28n to=32n
let comp_clk_off = -1
meas tran comp_clk_off when v(comp_clk)=$&half fall=1 from=33.2n to=37.2n
let dpb0_cycle3 = -1
meas tran dpb0_cycle3 when v(dpb0)=$&half rise=1 from=33.2n to=37.2n
let dnb0_cycle3 = -1
meas tran dnb0_cycle3 when v(dnb0)=$&half fall=1 from=33.2n to=37.2n
let s_off = -1
meas tran s_off when v(s_g)=$&half fall=1 from=64.4n to=68.4n
let s_b_off = -1
meas tran s_b_off when v(s_gb)=$&half rise=1 from=64.4n to=68.4n
let dpb0_cycle6 = -1
meas tran dpb0_cycle6 when v(dpb0)=$&half fall=1 from=64.4n to=68.4n
let dpb14_cycle6 = -1
meas tran dpb14_cycle6 when v(dpb14)=$&half fall=1 from=64.4n to=68.4n
let dpb15_cycle6 = -1
meas tran dpb15_cycle6 when v(dpb15)=$&half fall=1 from=64.4n to=68.4n
let dnb14_cycle6 = -1
meas tran dnb14_cycle6 when v(dnb14)=$&half rise=1 from=64.4n to=68.4n
let dnb15_cycle6 = -1
meas tran dnb15_cycle6 when v(dnb15)=$&half rise=1 from=64.4n to=68.4n
let sec0_off = -1
meas tran sec0_off when v(sec_g0)=$&half fall=1 from=74.8n to=78.8n
let sec0_b_off = -1
meas tran sec0_b_off when v(sec_gb0)=$&half rise=1 from=74.8n to=78.8n
let sec7_off = -1
meas tran sec7_off when v(sec_g7)=$&half fall=1 from=74.8n to=78.8n
let sec7_b_off = -1
meas tran sec7_b_off when v(sec_gb7)=$&half rise=1 from=74.8n to=78.8n
let rep_off = -1
meas tran rep_off when v(rep_g)=$&half fall=1 from=74.8n to=78.8n
let rep_b_off = -1
meas tran rep_b_off when v(rep_gb)=$&half rise=1 from=74.8n to=78.8n
let s_on = -1
meas tran s_on when v(s_g)=$&half rise=1 from=74.8n to=78.8n
let s_b_on = -1
meas tran s_b_on when v(s_gb)=$&half fall=1 from=74.8n to=78.8n
let equalize_on = -1
meas tran equalize_on when v(short_g)=$&half rise=1 from=74.8n to=78.8n
let equalize_off = -1
meas tran equalize_off when v(short_g)=$&half fall=1 from=80n to=84n
* second conversion, the sections, replica and samp held back
let samp_on2 = -1
meas tran samp_on2 when v(samp_g)=$&half rise=1 from=95.6n to=99.6n
let samp_b_on2 = -1
meas tran samp_b_on2 when v(samp_gb)=$&half fall=1 from=95.6n to=99.6n
let sec0_on2 = -1
meas tran sec0_on2 when v(sec_g0)=$&half rise=1 from=95.6n to=99.6n
let sec0_b_on2 = -1
meas tran sec0_b_on2 when v(sec_gb0)=$&half fall=1 from=95.6n to=99.6n
let sec7_on2 = -1
meas tran sec7_on2 when v(sec_g7)=$&half rise=1 from=95.6n to=99.6n
let sec7_b_on2 = -1
meas tran sec7_b_on2 when v(sec_gb7)=$&half fall=1 from=95.6n to=99.6n
let short_on2 = -1
meas tran short_on2 when v(short_g)=$&half rise=1 from=95.6n to=99.6n
let vcm_on2 = -1
meas tran vcm_on2 when v(vcm_g)=$&half rise=1 from=95.6n to=99.6n
let rep_on2 = -1
meas tran rep_on2 when v(rep_g)=$&half rise=1 from=95.6n to=99.6n
let rep_b_on2 = -1
meas tran rep_b_on2 when v(rep_gb)=$&half fall=1 from=95.6n to=99.6n
let samp_off2 = -1
meas tran samp_off2 when v(samp_g)=$&half fall=1 from=116.4n to=120.4n
let samp_b_off2 = -1
meas tran samp_b_off2 when v(samp_gb)=$&half rise=1 from=116.4n to=120.4n
let en_on2 = -1
meas tran en_on2 when v(en)=$&half rise=1 from=116.4n to=120.4n
let en_b_on2 = -1
meas tran en_b_on2 when v(en_b)=$&half fall=1 from=116.4n to=120.4n
let missing = 0
if en_off < 0
  let missing = missing + 1
end
if en_b_off < 0
  let missing = missing + 1
end
if sec0_on < 0
  let missing = missing + 1
end
if sec0_b_on < 0
  let missing = missing + 1
end
if sec7_on < 0
  let missing = missing + 1
end
if sec7_b_on < 0
  let missing = missing + 1
end
if short_on < 0
  let missing = missing + 1
end
if vcm_on < 0
  let missing = missing + 1
end
if rep_on < 0
  let missing = missing + 1
end
if rep_b_on < 0
  let missing = missing + 1
end
if samp_on < 0
  let missing = missing + 1
end
if samp_b_on < 0
  let missing = missing + 1
end
if vcm_off < 0
  let missing = missing + 1
end
if short_off < 0
  let missing = missing + 1
end
if samp_off < 0
  let missing = missing + 1
end
if samp_b_off < 0
  let missing = missing + 1
end
if en_on < 0
  let missing = missing + 1
end
if en_b_on < 0
  let missing = missing + 1
end
if dpb0_cycle2 < 0
  let missing = missing + 1
end
if dnb0_cycle2 < 0
  let missing = missing + 1
end
if dpb7_cycle2 < 0
  let missing = missing + 1
end
if dnb7_cycle2 < 0
  let missing = missing + 1
end
if comp_clk_on < 0
  let missing = missing + 1
end
if comp_clk_off < 0
  let missing = missing + 1
end
if dpb0_cycle3 < 0
  let missing = missing + 1
end
if dnb0_cycle3 < 0
  let missing = missing + 1
end
if s_off < 0
  let missing = missing + 1
end
if s_b_off < 0
  let missing = missing + 1
end
if dpb0_cycle6 < 0
  let missing = missing + 1
end
if dpb14_cycle6 < 0
  let missing = missing + 1
end
if dpb15_cycle6 < 0
  let missing = missing + 1
end
if dnb14_cycle6 < 0
  let missing = missing + 1
end
if dnb15_cycle6 < 0
  let missing = missing + 1
end
if sec0_off < 0
  let missing = missing + 1
end
if sec0_b_off < 0
  let missing = missing + 1
end
if sec7_off < 0
  let missing = missing + 1
end
if sec7_b_off < 0
  let missing = missing + 1
end
if rep_off < 0
  let missing = missing + 1
end
if rep_b_off < 0
  let missing = missing + 1
end
if s_on < 0
  let missing = missing + 1
end
if s_b_on < 0
  let missing = missing + 1
end
if equalize_on < 0
  let missing = missing + 1
end
if equalize_off < 0
  let missing = missing + 1
end
if samp_on2 < 0
  let missing = missing + 1
end
if samp_b_on2 < 0
  let missing = missing + 1
end
if sec0_on2 < 0
  let missing = missing + 1
end
if sec0_b_on2 < 0
  let missing = missing + 1
end
if sec7_on2 < 0
  let missing = missing + 1
end
if sec7_b_on2 < 0
  let missing = missing + 1
end
if short_on2 < 0
  let missing = missing + 1
end
if vcm_on2 < 0
  let missing = missing + 1
end
if rep_on2 < 0
  let missing = missing + 1
end
if rep_b_on2 < 0
  let missing = missing + 1
end
if samp_off2 < 0
  let missing = missing + 1
end
if samp_b_off2 < 0
  let missing = missing + 1
end
if en_on2 < 0
  let missing = missing + 1
end
if en_b_on2 < 0
  let missing = missing + 1
end

* ----------------------------------------------------------------------------
* Non-overlap intervals
* ----------------------------------------------------------------------------
let first = vector(2)
let first[0] = samp_off
let first[1] = samp_b_off
let first = minimum(first)
let last = vector(2)
let last[0] = vcm_off
let last[1] = short_off
let last = maximum(last)
let gap_vcm_samp = first - last
let first = vector(2)
let first[0] = en_on2
let first[1] = en_b_on2
let first = minimum(first)
let last = vector(2)
let last[0] = samp_off2
let last[1] = samp_b_off2
let last = maximum(last)
let gap_samp_en = first - last
let first = vector(8)
let first[0] = sec0_on
let first[1] = sec0_b_on
let first[2] = sec7_on
let first[3] = sec7_b_on
let first[4] = short_on
let first[5] = vcm_on
let first[6] = rep_on
let first[7] = rep_b_on
let first = minimum(first)
let last = vector(2)
let last[0] = en_off
let last[1] = en_b_off
let last = maximum(last)
let gap_en_sec = first - last
let first = vector(2)
let first[0] = samp_on2
let first[1] = samp_b_on2
let first = minimum(first)
let last = vector(8)
let last[0] = sec0_on2
let last[1] = sec0_b_on2
let last[2] = sec7_on2
let last[3] = sec7_b_on2
let last[4] = short_on2
let last[5] = vcm_on2
let last[6] = rep_on2
let last[7] = rep_b_on2
let last = maximum(last)
let gap_sec_samp = first - last
* the spare unit of SCA2 is the only data that moves in cycle 6
let first = vector(4)
let first[0] = dpb14_cycle6
let first[1] = dpb15_cycle6
let first[2] = dnb14_cycle6
let first[3] = dnb15_cycle6
let first = minimum(first)
let last = vector(2)
let last[0] = s_off
let last[1] = s_b_off
let last = maximum(last)
let gap_s_data = first - last
let first = vector(3)
let first[0] = s_on
let first[1] = s_b_on
let first[2] = equalize_on
let first = minimum(first)
let last = vector(6)
let last[0] = sec0_off
let last[1] = sec0_b_off
let last[2] = sec7_off
let last[3] = sec7_b_off
let last[4] = rep_off
let last[5] = rep_b_off
let last = maximum(last)
let gap_sec_s = first - last
* Each follower waits for its leader's gate, so a gap read with the leader
* held back is already phase_gen's own non-overlap and carries no skew.
let cycle2_nonoverlap = gap_vcm_samp + gap_samp_en
let equalize_margin = 85.25e-9 - equalize_off

* ----------------------------------------------------------------------------
* Delays from the buffer inputs
* ----------------------------------------------------------------------------
let gate_delay = vector(12)
let gate_delay[0] = en_off - 2.05e-9 - phase_skew
let gate_delay[1] = en_b_off - 2.05e-9 - phase_skew
let gate_delay[2] = vcm_off - 22.85e-9 - phase_skew
let gate_delay[3] = short_off - 22.85e-9 - phase_skew
let gate_delay[4] = s_off - 64.45e-9 - phase_skew
let gate_delay[5] = s_b_off - 64.45e-9 - phase_skew
let gate_delay[6] = sec0_off - 74.85e-9 - phase_skew
let gate_delay[7] = sec0_b_off - 74.85e-9 - phase_skew
let gate_delay[8] = rep_off - 74.85e-9 - phase_skew
let gate_delay[9] = rep_b_off - 74.85e-9 - phase_skew
let gate_delay[10] = comp_clk_off - 33.25e-9
let gate_delay[11] = comp_clk_on - 28.05e-9
let gate_delay = maximum(gate_delay)
let last_edge = vector(14)
let last_edge[0] = samp_on - 2.05e-9
let last_edge[1] = samp_b_on - 2.05e-9
let last_edge[2] = en_on - 22.85e-9
let last_edge[3] = en_b_on - 22.85e-9
let last_edge[4] = dpb0_cycle2 - 22.85e-9
let last_edge[5] = dnb0_cycle2 - 22.85e-9
let last_edge[6] = dpb0_cycle3 - 33.25e-9
let last_edge[7] = dnb0_cycle3 - 33.25e-9
let last_edge[8] = dpb0_cycle6 - 64.45e-9
let last_edge[9] = s_on - 74.85e-9
let last_edge[10] = s_b_on - 74.85e-9
let last_edge[11] = equalize_on - 74.85e-9
let last_edge[12] = sec0_on - 2.05e-9
let last_edge[13] = sec0_b_on - 2.05e-9
let last_edge = maximum(last_edge)

* ----------------------------------------------------------------------------
* Gated comparator clock and supply power
* ----------------------------------------------------------------------------
meas tran idle_early max v(comp_clk) from=3n to=22.8n
meas tran idle_late max v(comp_clk) from=65.4n to=85.2n
let comp_clk_idle = idle_early
if idle_late > idle_early
  let comp_clk_idle = idle_late
end
meas tran phase_current avg i(vphase) from=2n to=95.6n
let supply_uw = -phase_current*v(vdd)[0]*1e6

if missing > 0
  echo "error: $&missing gate edges not found"
else
  let gap_vcm_samp_ns = gap_vcm_samp*1e9
  echo "gap_vcm_samp_ns = $&gap_vcm_samp_ns"
  let gap_samp_en_ns = gap_samp_en*1e9
  echo "gap_samp_en_ns = $&gap_samp_en_ns"
  let gap_en_sec_ns = gap_en_sec*1e9
  echo "gap_en_sec_ns = $&gap_en_sec_ns"
  let gap_sec_samp_ns = gap_sec_samp*1e9
  echo "gap_sec_samp_ns = $&gap_sec_samp_ns"
  let gap_s_data_ns = gap_s_data*1e9
  echo "gap_s_data_ns = $&gap_s_data_ns"
  let gap_sec_s_ns = gap_sec_s*1e9
  echo "gap_sec_s_ns = $&gap_sec_s_ns"
  let cycle2_nonoverlap_ns = cycle2_nonoverlap*1e9
  echo "cycle2_nonoverlap_ns = $&cycle2_nonoverlap_ns"
  let equalize_margin_ns = equalize_margin*1e9
  echo "equalize_margin_ns = $&equalize_margin_ns"
  let gate_delay_ns = gate_delay*1e9
  echo "gate_delay_ns = $&gate_delay_ns"
  let last_edge_ns = last_edge*1e9
  echo "last_edge_ns = $&last_edge_ns"
  echo "comp_clk_idle_v = $&comp_clk_idle"
  echo "supply_uw = $&supply_uw"
end
.endc
