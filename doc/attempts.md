# Attempts on the fine node and the sampler

## 1 Fine-node capacitance

The fixed capacitance of the fine node (x_p with bus Y joined through S) started at 49.2 fF at tt, 50.1 fF at ss_cold and 51.1 fF at ff_hot, against a limit of 32 fF. Removing one device group at a time from the fine_node deck at tt showed where it came from: the section switches gave 20.8 fF, the bus wiring 10 fF, the S nfet 5.0 fF, the S pfet 4.7 fF, the `vcm` switches 2.7 fF and the P-N short 1.4 fF. The comparator in reset adds almost nothing.

Every attempt was checked with the fine_node bench and with a short conversion of three inputs at ss_cold. The settling figure is the difference between x_p - x_n at the falling clock edge, where the decision starts, and its value 2 ns after the next rising edge. The worst case is given both over all coarse steps and over steps whose differential is below 150 mV, which are the ones a decision can depend on. The starting point settled to 0.97 mV and 0.11 mV. The attempts are listed in the following table, with the capacitance at tt, ss_cold and ff_hot in fF.

| Attempt | Change | tt | ss_cold | ff_hot | Settling, all / below 150 mV | Result |
|---|---|---|---|---|---|---|
| 1 | Section and `vcm` switches folded (nf 2, small drain on the bus). Section nfets 0.42 um on 1- and 2-unit sections, 0.84 nf 2 on 4-unit ones. Section pfets 0.42 um a unit, 0.84 nf 2 on 2- and 4-unit sections. S 0.84 nf 2 and 0.42. Short 0.42 um. | 29.2 | 30.1 | 28.1 | 13.6 mV at a 0.95 V differential in cycle 2 | reverted |
| 2 | Attempt 1 with the 4-unit section pfets at 1.68 nf 2 | not run | 30.9 | not run | 8.0 mV in cycle 2 | reverted |
| 3 | Section pfets back to 0.84 um a unit, folded. S at its minimum, 0.42 and 0.42. Bus wiring estimate 4 fF instead of 5 fF. | 29.7 | 30.9 | 28.4 | 4.1 mV / 0.64 mV | superseded |
| 4 | Attempt 3 with 4-unit section nfets at 0.42, S at 0.84 nf 2 and 1.26 nf 2, `vcm` switches at 1.5 nf 2 | 30.3 | 31.2 | 30.0 | 5.2 mV / 0.53 mV | reverted |
| 5 | Attempt 3 with the S pfet at 1.26 nf 2 and the `vcm` switches at 1.5 nf 2 | 30.0 | 30.9 | 29.8 | 2.7 mV / 0.65 mV, then 1.0 mV | superseded |
| 6 | Attempt 5 with S at 0.84 nf 2 for both devices | 30.5 | 31.5 | 29.7 | 2.2 mV / 0.34 mV | kept |

Attempt 3 run with the starting S (2 um and 4 um) settled to 0.87 mV and 0.20 mV but reads 37.9 fF at ss_cold. The residual error at large excursions is therefore the comparator kickback returning through S. With the bus near 0.75 V both S devices are weak, while the other side near 0.25 V has a strong nfet, so the slow return shows up as a differential error.

The comparator changed while these attempts ran, so the starting point and attempts 5 and 6 were run again with the new comparator. The starting point then settled to 0.97 mV and 0.11 mV as before. Attempt 5 left 1.0 mV in cycle 11 at a 4.9 mV differential, because the Y sections joined in the fine phase share their charge through S, and its minimum nfet was too slow for that. Attempt 6 widens the S nfet for this and keeps every error below 150 mV of differential within 0.34 mV. Its errors above 1 mV fall in cycles 2 and 3 at a differential of 0.4 V or more, where the decision cannot change. Attempts 3, 5 and 6 gave the same codes as the starting point with the same comparator (99, 0 and 15 with the old one, 100, 0 and 15 with the new one).

The bus wiring estimate was revised from 5 fF to 4 fF. A common-centroid array of 64 units and a ring of dummies holds 10 x 10 sites of 2.68 um at a 3.68 um pitch, so each bus runs about 37 um along the switch row, which gives about 3.7 fF at 0.1 fF/um on met4.

## 2 Sampler spread

The signal-dependent part of the sampling time constant was 0.255 ns at ss_cold (0.499 ns at 0 V, 0.754 ns at 0.8 V) against a limit of 0.2 ns. The attempts used a shortened copy of the sampler deck with 13 input levels, which reproduced 0.255 ns on the starting sizes. They are listed in the following table, with the spread at ss_cold.

| Attempt | NMOS W/L | PMOS W/L | Spread |
|---|---|---|---|
| 0 | 0.6/0.35 | 5/0.35 | 0.255 ns |
| 1 | 0.42/0.15 | 3, 4 and 5/0.35 | 0.480, 0.447 and 0.424 ns |
| 2 | 0.42 and 0.6/0.35 | 5 to 8/0.35, nf 2 | 0.256 to 0.301 ns |
| 3 | 0.42 to 0.6, L 0.5 to 1.0 | 5 to 7/0.35, nf 2 or 4 | 0.250 to 0.342 ns |

At L = 0.15 the nfet_01v8_lvt conducts less between 0.7 V and 0.8 V than at L = 0.35, so the weak middle got slower while the low end got faster. A wider PMOS speeds up the middle but adds its own channel capacitance to the plate and the input, and with 32 switches on the 500 Ohm source this slows every level. A weaker or longer NMOS slows the low end, but the peak then moves down to 0.6 V to 0.7 V, where the NMOS still carries most of the current. With the plate drivers removed from the deck, as a diagnostic only, the spread was 0.237 ns, so the driver load on the plate accounts for about 0.02 ns.

The best sizing found (NMOS 0.6/0.5, PMOS 6/0.35 nf 2) gave 0.250 ns with a larger maximum of 0.775 ns, so the sample switch keeps its starting sizes. The row stays unmet at 0.255 ns.

## 3 Trim residual

The trim row held 59 of its 60 values within 4 mV, and the worst was 4.516 mV at -40 C on sample 25, whose offset before trim was 15.7 mV. The trim step fell by 17.3 % from the trim condition (ss, 1.8 V, 27 C) to 1.62 V at -40 C for the nominal device, of which 12.3 % came from temperature and 4.9 % from supply. The tail bias rose by only 27 % at -40 C. With the reference device replaced by a diagnostic current source that scales with temperature, the step fell by 11.1 % at 12.0 uA and by 4.9 % at 14.5 uA, so the bias must rise by about 90 % at -40 C to hold the step.

The attempts are listed in the following table. The worst residual is given at -40 C and 85 C, the change of the trim step at -40 C and 85 C, and the decision time and fine-node capacitance at ss_cold. Attempt 1 was run on sample 25 and the nominal device only. The step change of attempt 2 is that of the nominal device.

| Attempt | Change | Worst residual, -40 / 85 C | Offset before trim | Step change, -40 / 85 C | Decision | Fine node |
|---|---|---|---|---|---|---|
| 0 | starting point | 4.516 / below 4 mV | up to 16.7 mV | -17.3 % / +3.7 % | 1.94 ns | 31.5 fF |
| 1 | input pair and replica 17.2/0.35 nf 4 | 3.141 mV on sample 25 | 10.2 mV on sample 25 | -19.2 % / +4.7 % | 1.96 ns | 35.9 fF |
| 2 | pair 8.6/0.35 nf 2, bias from a reference current across R1 into M41 near threshold, mirror 1/0.5 | 23.2 mV / one run failed | up to 59.3 mV | -9.6 % / -8.4 % nominal | 1.60 ns | 31.5 fF |
| 3 | attempt 2 with the reference mirror at 8/4 | 1.516 / 2.297 mV | up to 20.1 mV | -30.2 to +5.6 % / -10.5 to +3.8 % over the samples | 1.43 ns | 31.5 fF |

Attempt 1 shrank the residual of sample 25 but raised the fine node above its 32 fF limit, so it was reverted. Attempt 3 is kept. Its bias draws about 12 to 15 uA at the trim condition instead of 7.6 uA, and about 21 to 27 uA at -40 C. Its decision time at tt is 1.43 ns, and the comparator bench reads zero wrong decisions at tt and ss_cold.

## 4 Comparator at fast-cold and slow-hot

At ff, 1.98 V, -40 C the adc bench returned 9 of its 16 inputs one code off, and at ss, 1.62 V, 85 C the comparator decided 1 mV in 2.95 ns against its 3 ns limit. Both were worked on together, because the tail bias sets the slow-hot speed and the length of the fast-cold integration. The converter reruns used its first conversion (110 ns) or its first six (670 ns) at ff_cold, which hold 3 of the 9 wrong decisions of the full run. Every figure comes from the schematic with wire loads.

The attempts on the fast-cold decisions are listed in the following table. Steps are counted against the same deck with the 100 ps step.

| Attempt | Change | Figures | Result |
|---|---|---|---|
| 1 | comparator alone with the history cases at 0.1, 0.3 and 1 mV | no wrong decision at ff_cold | no memory of 0.1 mV in the comparator |
| 2 | converter with `trtol=1` | first conversion: same steps, decision 5 still wrong | no effect |
| 3 | converter with `reltol=1e-4` | first conversion right, 1.8 times the steps | not kept |
| 4 | converter with `chgtol=1e-16` | first conversion right, 2.3 times the steps | not kept |
| 5 | converter with `method=gear` | six conversions right, 1.2 times the steps | not kept, backward differences damp the latch's regeneration instead of resolving it |
| 6 | converter step at most 50, 25 and 10 ps | six conversions right and equal to each other, 1.5, 2.4 and 5.7 times the steps | 40 ps kept, below twice the latch time constant of about 28 ps |
| 7 | full run with 40 ps steps and the slow-hot bias of attempt 5 below | 3 of 140 decisions wrong (2.3 to 2.7 mV in the b5 and b6 steps), 2 codes one off; decision 5 stays wrong with 10 ps steps | kickback of the tail, attempts 8 to 10 |
| 8 | reset gates of dp and dn fed through a resistor of 30 or 60 um | first conversion wrong with 30 um; right with 60 um, though the first stage first built up 1.4 mV of the wrong sign | not kept, the reset fades and integration starts inside the kick |
| 9 | reset held by the resistor and two inverters, 60, 90 and 120 um | first conversion right; 2.14, 2.29 and 2.46 ns at ss_hot | replaced by attempt 10 |
| 10 | reset held by a NOR of clk_b and its copy through 45, 60 or 80 um, which also starts the reset at once | first conversion right; 2.13, 2.19 and 2.30 ns at ss_hot | 80 um kept |

With attempt 10 the full run at ff_cold takes all 140 decisions right and returns every code, and the comparator bench reads zero wrong decisions at every corner.

The attempts on the slow-hot decision time are listed in the following table. The trim step change is that of the nominal device from 1.8 V, 27 C to 1.62 V, slow corner. The decision time is the comparator bench's at ss_hot, with alternating signs only for attempts 1, 3 and 4 and with the history cases for the others.

| Attempt | Change | Decision at ss_hot | Step change, -40 / 85 C | Result |
|---|---|---|---|---|
| 0 | starting point, tail from M41 alone | 2.95 ns, 2.98 ns with the history cases | +2.6 / -7.7 % | |
| 1 | ideal current of 4.2, 5.4, 7 and 8.5 uA into the bias diode | 2.95, 2.43, 2.01 and 1.76 ns | 5.4 uA holds the step at 85 C | sizing study |
| 2 | R1 of 350 and 450 um with M41 from 0.6 to 1.25 um wide | | the current at 85 C stays at 0.60 times the 27 C value, only the cold rise shrinks | rejected |
| 3 | flat branch from vref (R2 120 um, M42 and M43 2/4), R1 250 um, M41 1 um | 2.04 ns | -8.1 / -1.1 % | not sampled |
| 4 | R2 160 um, R1 250 um, M41 1.1 um | 2.11 ns | -5.8 / -2.3 % | not sampled |
| 5 | R2 160 um, R1 270 um, M41 1 um | 1.99 ns | -7.8 / -3.3 %, 30 samples 2.141 / 1.703 mV | kept |
| 6 | attempt 5 with the reset hold of fast-cold attempt 10 | 2.30 ns | 30 samples 2.328 / 1.703 mV | kept |

The trim row holds at 2.328 mV at -40 C and 1.703 mV at 85 C over its 30 samples, against 1.516 mV and 2.297 mV before.

## 5 Fine node on the drawn array

On the extracted array the fixed capacitance of the fine node read 59.9 fF at tt with the P and N switches of a side in one band. Attempt 1 stacked the P band above the N band, so that each bus spans only its own eight switches, and the node read 50.7 fF. The switch devices and the comparator input alone give 22.5 fF, so the 32 fF budget leaves 9.5 fF for the wiring of both buses.

Every attempt below was drawn, passed Magic and KLayout DRC and LVS, had its trim table regenerated with `make layout-calibrate`, and was run with `signoff run signoff/split_array.toml` and `signoff sim signoff/sar8.toml fine_node` at tt and ss_cold. The fine unit is the ratio bench's mean fine weight per unit at tt, and a_c is its coarse_attenuation at tt, the sum of a side's coarse weights over that side's whole top node in the coarse phase (array only, worse side). The a_c of attempts 1 to 3 comes from the same coarse-phase run in a scratch deck, made before the ratio bench printed it. All figures are extracted. The attempts are listed in the following table, with capacitances in fF and the worst section_ratio over tt, ss_cold and ff_hot.

| Attempt | Change | tt | ss_cold | Fine unit | section_ratio | a_c | Result |
|---|---|---|---|---|---|---|---|
| 1 | P band stacked above the N band | 50.7 | 51.7 | 38.06 | 0.103 % ff_hot | 0.529 | kept |
| 2 | Substrate and well taps as one strip on the far side of each band instead of rings beside the bus, well edge 0.45 um from the bus | 48.1 | 49.1 | 38.00 | 0.103 % ff_hot | 0.531 | kept |
| 3 | Switch source and drain strips on li only, each wire landing through one mcon | 45.9 | 46.8 | 37.95 | 0.103 % ff_hot | 0.531 | kept |
| 4 | P lanes grouped above the N lanes, no channel shields through the lanes, a spare row between the P and N trim rows, calibration leaves one section without trim | 45.8 | 46.8 | 36.18 | 0.103 % ff_hot | 0.626 | kept |
| 5 | Attempt 4 with every inner column holding one side | 45.8 | 46.8 | 37.39 | 0.173 % ff_hot | 0.680 | reverted |
| 6 | Attempt 4 with only the 1-unit rows of the inner columns holding one side | 45.8 | 46.8 | 37.15 | 0.112 % ff_hot | 0.637 | reverted |
| 7 | pfet sources joined on li, drain on metal1 straight up to the bus | 42.8 | 43.8 | 36.09 | 0.103 % ff_hot | 0.625 | kept |
| 8 | nfet source taken to its top line on li | 42.6 | 43.6 | 36.06 | 0.103 % ff_hot | 0.625 | kept |
| 9 | Buses 0.17 um wide instead of 0.3 um | 42.2 | 43.1 | 36.05 | 0.103 % ff_hot | 0.625 | kept |
| 10 | Switch diffusion contacts over 40 % of each finger | 40.9 | 41.9 | 36.01 | 0.103 % ff_hot | 0.626 | kept |

Attempt 5 turned most of the P-N coupling between top lines into coupling within a side, but the units of the edge rows then carried about 0.18 % more coarse weight than the inner ones, and the 2-unit sections at the edges read 0.145 % at tt and 0.173 % at ff_hot. The same columns with their sides exchanged read 0.145 % at tt before calibration. Attempt 6 kept the coarse weights inside the row but gained only 0.011 in a_c while the fine unit rose by 1 fF. The coarse weights moved by none of the kept attempts, so section_ratio stayed at 0.087 % at tt, 0.073 % at ss_cold and 0.103 % at ff_hot, all on the coarse weight of bn0.

Three changes were tried on the extracted wiring of x_p alone (10.9 fF after attempt 3) and not carried further. Buses on metal3 with a via stack at every drain raised it to 12.5 fF, because the metal4 gate and top lines cross a metal3 bus far closer than a metal1 one and the stacks add metal over the substrate. The pfet row 0.6 um further from the bus raised it to 11.3 fF through the longer drain risers. Removing the vss shield of every switch pair lowered it by 0.1 fF but raised the coupling of tn4 to the gate lines from 0.33 to 0.77 fF.

After attempt 10 the Magic extraction gives x_p 8.2 fF and y_p 9.3 fF of wiring, of which about 3.5 fF and 4.4 fF go to the substrate and well under the bus and the drains, 2.4 fF and 2.5 fF to the isolated top lines at their switches, and 1.2 fF each to gate lines. Removing the comparator from the fine_node deck at tt lowers the node by 4.1 fF. The row stays unmet at 40.9 fF.

## 6 Phase cycle 2 at slow and hot

The row phase_cycle2 adds the two dependent non-overlaps of cycle 2, vcm to samp and samp to en. On the schematic the phase bench read 0.547 ns at ss_cold and 0.891 ns at ss_hot against 0.6 ns, with the samp-to-en gap at 0.286 ns and 0.584 ns. The row now runs at both slow corners.

The node edges of the bench deck, taken from the rise of drv_en at the buffer output, show where the time goes. The M54 tier (drv_en to en_wait, L 1.7 um pull-down into M55 and M56) took 0.321 ns at ff_cold, 0.533 ns at ss_cold and 0.876 ns at ss_hot, and the slow edge on en_wait then made en_wait to en take 0.194, 0.493 and 0.458 ns. The sampling chain from samp to samp_gb took 0.666 ns at ss_cold and 0.703 ns at ss_hot, and its own long tier M46 (L 0.8 um) grew only from 0.099 to 0.136 ns. A DC check of the kit devices at full gate drive gives the reason. From -40 C to 85 C at ss the drain current of an nfet of L 1.7 um falls by 37 %, that of a minimum nfet by 16 %, and that of a pfet of L 0.15 um rises by 24 %. The en delay was nearly all long-channel pull-down, while the samp and vcm chains are short gates, so the samp-to-en gap grew with temperature.

The cycle-2 sum does not depend on the samp tier, since it runs from the last of vcm_g and short_g to en. With both gaps held at about 0.13 ns at ff_cold, the en delay from the clock edge may grow by a factor of at most about 2 from ff_cold to either slow corner. The former en delay grew by 1.99 to ss_cold and by 2.52 to ss_hot. In a deck of one gate driving a fixed load, a pfet rise at L 0.15 um from a sharp input grew by 1.4 to 1.8 and an nfet fall by 1.9 to 2.15. A long nfet gave 2.35 (L 0.5 um) and 2.75 (L 1.7 um) at ss_hot, and a pfet of minimum width 2.27 at ss_cold.

The studies ran on the bench deck cut at 27 ns (cycles 0 to 2), with edited netlists, and reproduced the bench's figures for the starting point. The attempts ran the phase bench on the schematic at all five corners. They are listed in the following table, with gap_samp_en at ff_cold and phase_cycle2 at ss_cold and ss_hot in ns.

| Attempt | Change | gap_samp_en ff_cold | cycle2 ss_cold | cycle2 ss_hot | Result |
|---|---|---|---|---|---|
| 0 | starting point | 0.109 | 0.547 | 0.891 | |
| study 1 | M54 at L 0.8 um, or at 0.84/3.5 | -0.109, or 0.298 | 0.071, or 0.850 | 0.239, or 1.116 | rejected, en before samp, or later still with gap_en_sec 0.052 at ff_cold |
| study 2 | en_gate as NAND of drv_en and en_wait through one minimum inverter with a 1/1 nfet load, M53 at 0.42 | -0.008 | 0.364 | 0.417 | rejected, en off 0.701 ns after the buffer at ss_cold |
| study 3 | five inverters of 0.84/0.42 with MOS loads of 2.5 and 1.3 um, M54 at L 0.8 um | 0.087 | 0.480 | 0.511 | rejected, gap_en_sec 0.099 at ff_cold, en off 0.690 ns at ss_cold |
| study 4 | study 3 with the NAND pull-up on drv_en at 2.5, its holder at 0.42, M54 back at L 1.7 um and M46 at L 0.5 um | 0.175 | 0.620 | 0.693 | en off mended (gap_en_sec 0.125, 0.640 ns), the en delay still grows by 2.05 to ss_hot |
| study 5 | seven skewed stages after a 0.84/0.42 gate, W 2 only on the leading edge, nfet and pfet loads of 8, 8 and 4 um at L 0.15 on the rising nodes | 0.128 | 0.511 | 0.531 | superseded |
| study 6 | study 5 with pfet loads only, 5/0.6, 5/0.6 and 2.5/0.6 | 0.128 | 0.461 | 0.515 | superseded |
| study 7 | three stages, W 2 pull-up into one pfet load of 20/0.5 | 0.137 | 0.456 | 0.512 | taken to the schematic |
| 1 | study 7 in phase_gen, load at nf 4, M46 at L 0.5 um | 0.139 | 0.461 | 0.515 | reverted, gap_sec_samp 0.062 at ff_cold, 0.043 at ff_hot and 0.093 at tt |
| 2 | M46 back at L 0.8 um, load 22/0.5 | 0.129 | 0.495 | 0.545 | kept |

Attempt 1 broke the samp-on gap because the gate of M46 is most of the load on samp_wait, which the L 4.6 um pull-down M44 discharges to turn samp on. The shorter M46 brought samp on about 0.085 ns earlier at ff_cold. Study 7 run with M46 at L 0.8 um and the 22/0.5 load read 0.128, 0.489 and 0.542 ns before attempt 2.

In attempt 2 the edge from M54 is sharpened by two minimum-length gates (pfet/nfet 0.84/0.42, then 0.42/2) and then delayed by a 2 um pull-up into a pfet load of 22/0.5 at nf 4. A NAND of drv_en and that late edge drives M55 and M56, so the drivers still go off at once when drv_en falls. M53 shrinks to 0.42 um because it now only resets the chain, which also lightens the drv_en buffer. M54 stays at L 1.7 um and W 0.42 um as the first tier. The phase bench on the schematic then reads the figures in the following table, in ns.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_gap_vcm_samp | 0.220 | 0.261 | 0.307 | 0.162 | 0.195 |
| phase_gap_samp_en | 0.167 | 0.233 | 0.238 | 0.129 | 0.124 |
| phase_gap_en_sec | 0.245 | 0.333 | 0.447 | 0.125 | 0.195 |
| phase_gap_sec_samp | 0.238 | 0.360 | 0.385 | 0.147 | 0.155 |
| phase_gap_s_data | 0.226 | 0.266 | 0.389 | 0.112 | 0.177 |
| phase_gap_sec_s | 0.406 | 0.553 | 0.667 | 0.232 | 0.344 |
| phase_gate_delay | 0.442 | 0.640 | 0.603 | 0.332 | 0.359 |
| phase_cycle2 | 0.387 | 0.495 | 0.545 | 0.292 | 0.319 |
| phase_equalize | 4.949 | 4.812 | 4.848 | 5.011 | 5.007 |

The crossing ss_low_rc_hot reads the same 0.545 ns as ss_hot, since phase_gen holds no passive of the kit, and ff_hot at 1.62 V reads 0.376 ns, where doc/crossings.md gives 0.566 ns for the former schematic. The generator draws 127.2 uW at tt in the bench against 124.7 uW before.

The driver data keep their long pull-downs (L 1.7 and 1.9 um), which still slow at 85 C. At ss_hot en now rises 0.019 ns before the last data edge of cycle 2 (dpb0 and dnb0 at 23.987 ns), where it rose 0.327 ns after it before. For that time a driver whose bit turns to 1 in cycle 2 can pull its plate toward ground through its nfet half. At the other corners en still follows the data, by 0.037 ns at tt, 0.044 ns at ss_cold, 0.081 ns at ff_cold and 0.050 ns at ff_hot. No row covers this order.

With M54 drawn at L 0.15 um, as the planted fault does, gap_samp_en reads -0.008 ns at tt, 0.004 ns at ss_cold, -0.043 ns at ss_hot, 0.020 ns at ff_cold and -0.018 ns at ff_hot on a patched copy, so spec:phase_gap_samp_en fails at every corner.

## 7 Comparator and trim at the crossings

The crossing table in Crossings outside the locked corners was made with the comparator of commit 3e34465, whose tail was biased by M41 alone. It held two misses of the comparator. At ss_low_rc_hot the comparator bench gave wrong decisions and no decision time. At ss_low_rc_cold the trim search left 14.2 mV without mismatch, and up to 49.0 mV on 30 mismatch samples at -40 C.

The comparator bench and the trim_nominal bench were run again at all seven crossings on the schematic of commit a1db76d, which holds the flat bias branch through R2 and the reset hold through R3 of section 4. Each run used the command that `scripts/crossings.tcl` gives for it, one crossing at a time. The figures are listed in the following table. The trim step is that of the nominal device at the trim condition (its own process and passives, 1.8 V, 27 C), and its change and the bias reading at the crossing come from the same trim_nominal run.

| Crossing | Decision | Wrong decisions | trim_offset_nominal | Trim step | Step change | Bias, trim / crossing |
|---|---|---|---|---|---|---|
| ss_high_vdd_cold | 1.241 ns | 0 | 0.016 mV | 2.594 mV | +12.0 % | 16.8 / 29.2 uA |
| ff_low_vdd_hot   | 1.359 ns | 0 | 0.016 mV | 3.688 mV | -2.5 %  | 22.1 / 17.0 uA |
| ff_low_vdd_cold  | 1.049 ns | 0 | 0.016 mV | 3.688 mV | -5.1 %  | 22.1 / 36.5 uA |
| ss_low_rc_cold   | 2.103 ns | 0 | 0.016 mV | 2.500 mV | -12.5 % | 12.7 / 17.7 uA |
| ss_low_rc_hot    | 2.574 ns | 0 | 0.016 mV | 2.500 mV | +2.5 %  | 12.7 / 10.8 uA |
| ff_high_rc_cold  | 0.793 ns | 0 | 0.016 mV | 3.844 mV | +4.9 %  | 33.7 / 107.1 uA |
| ff_high_rc_hot   | 1.055 ns | 0 | 0.016 mV | 3.844 mV | +4.1 %  | 33.7 / 24.8 uA |

The trim bench with its 30 mismatch samples at ss_low_rc_cold and -40 C left 2.078 mV at most (sample 12) against the 4 mV limit, from offsets of 0.20 to 16.45 mV before trim. The trim step of the samples changed by -13.6 % to -8.7 % from the trim condition, and their bias read 12.4 to 13.2 uA there.

Every row met its limit, so no attempt was made on the circuit. The reason the slow crossings with low resistors now hold was read from a copy of the comparator bench with zero-volt probes in series with M41 and M43, in reset just before the second decision. The following table compares ss_low_rc_hot with the locked ss_hot.

| Figure | ss_hot | ss_low_rc_hot |
|---|---|---|
| bias_n, across R1     | 0.887 V | 0.668 V |
| M41 current           | 4.22 uA | 1.27 uA |
| M43 current, from R2  | 2.95 uA | 3.70 uA |
| Bias diode M4         | 7.17 uA | 4.97 uA |
| Reset hold after the clock edge | 0.54 ns | 0.43 ns |
| Second decision, -1 mV | 2.20 ns | 2.47 ns |

A low res_high_po lowers the reference current's drop across R1, and M41, which sits near its threshold, keeps only 30 % of its ss_hot current. That branch alone was the whole bias of the earlier comparator, which therefore stopped deciding. The branch through R2 carries more current as the resistors fall, so it now carries three quarters of the diode current, and the shorter hold through the low R3 gives back about 0.1 ns. The decision at ss_low_rc_hot keeps 0.43 ns of margin to its 3 ns limit.

The same probe at ff_high_rc_cold shows the opposite case. There the high R1 lifts bias_n to 1.63 V, and M41 carries 49 uA against 24 uA at ff_cold, so the tail current is about 1.9 times that of ff_cold. The comparator bench decides there in 0.79 ns with no wrong decision, and the hold through the high R3 lasts 0.42 ns against 0.31 ns at ff_cold. The converter bench was not run at this crossing, so the tail kick on the fine node at this current was not checked there.

The rows at the locked corners were run on the same schematic and are listed in the following table. The fine_node row is unchanged from section 5, since the comparator did not change.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_decision, ns       | 1.396 | 1.782 | 2.296 | 0.773 | 1.182 |
| comparator_wrong_decisions    | 0     | 0     | 0     | 0     | 0     |
| trim_offset, -40 / 85 C, mV   |       | 2.328 / 1.703 | | | |
| fine_node_capacitance, fF     | 40.9  | 41.9  | 42.9  | 38.7  | 40.0  |

A comparator run took about 17 to 20 s of CPU time at every corner and crossing. The trim bench took 618.5 s of CPU time for its 30 samples at ss_low_rc_cold, and 1150.3 s for its 60 samples at ss_cold, so about 20 s for each sample.

## 8 Coupling between SCA1 and SCA2

In the bound step SCA2 alone moves bus Y while bus X floats, so any capacitance between the top wiring of the two arrays drags level A along with B. On the drawn array of section 5 the bound_balance row of the fine_node bench read 79.9 fF at tt and 81.3 fF at ss_cold. The extracted coupling from SCA1 to SCA2 summed to 90.0 fF on the P side and 79.0 fF on the N side, with 11.2 fF from SCA1-P to SCA2-N and 15.1 fF from SCA1-N to SCA2-P.

To find where it sat, a scratch copy of the layout script drew every piece of top wiring on a net of its own (each unit's top plate, its track in the array and under it, each lane, trim row and drop), and Magic extracted it at tt. The coupling between the arrays is listed in the following table by the structures that carried it.

| Structures | Coupling, fF |
|---|---|
| Lanes beside lanes, where the lanes of SCA1 and SCA2 alternated | 94.0 |
| Trim rows beside trim rows | 27.9 |
| Channel tracks beside channel tracks in the array | 19.4 |
| Tracks beside tracks under the array | 19.1 |
| Tracks crossing lanes of the other array | 16.0 |
| Drops crossing lanes | 7.9 |
| Tracks crossing trim rows | 6.9 |
| Lanes beside trim rows | 2.1 |
| X and Y wiring at switch S | 0.6 |
| Drops beside tracks | 0.4 |
| Adjacent top plates, switch rows | below 0.1 |

Both arrays have units in every column, and every unit of a 2-unit or 4-unit section has a partner in the other half, so grouping the lanes by array still leaves the tracks of one group crossing the lanes of the other at about 0.06 fF a crossing. Each attempt below was drawn, passed Magic and KLayout DRC and LVS, had its trim table regenerated with `make layout-calibrate` where it could be, and was run with `signoff run signoff/split_array.toml` and `signoff sim signoff/sar8.toml fine_node` at tt and ss_cold. All figures are extracted. The attempts are listed in the following table, with the coupling from SCA1-P to SCA2-P, SCA1-N to SCA2-N, SCA1-P to SCA2-N and SCA1-N to SCA2-P at tt, bound_imbalance_ff and c_fine_ff in fF, the worst section_ratio over tt, ss_cold and ff_hot, the area in um² and a_c at tt.

| Attempt | Change | Coupling, fF | Bound, tt | Bound, ss_cold | c_fine, tt | section_ratio | Area | a_c | Result |
|---|---|---|---|---|---|---|---|---|---|
| 0 | Drawn array of section 5 | 90.0, 79.0, 11.2, 15.1 | 79.9 | 81.3 | 40.9 | 0.103 % ff_hot | 11596 | 0.626 | starting point |
| 1 | SCA1 trim rows and lanes in a band above the SCA2 band, vss lanes above, between and below. SCA2 tracks cross the SCA1 band on metal1 under vss lids, four of them moved sideways first, and SCA1 drops cross the SCA2 band the same way. A vss line between the track groups of the two arrays in every channel. | 0.9, 1.0, 0.4, 0.3 | 15.4 | 15.7 | 40.9 | 11.7 % ff_hot, not calibrated | 12946 | not measured | reverted |
| 2 | Mirrored halves. Under each half an upper band holds the lanes of the other array's units in that half, and a lower band the lanes of the half's own array, whose tracks cross the upper band on metal1 under one vss plate. The arrays swap halves in a crossing at the axis, SCA1 on metal4 over a metal3 plate and SCA2 on metal1 under a metal2 plate. The channel shield of attempt 1, and the 4-unit trim rows of the two sections of a side taking turns at the bottom of the lower band. | 0.67, 0.73, 0.10, 0.18 | 3.62 | 3.80 | 40.9 | 0.093 % ff_hot | 12639 | 0.571 | kept |
| 3 | Attempt 2 with the row gap between the arrays shielded across each channel, and the lanes that reach the crossing alternating between P and N | 0.4, 0.4, 0.1, 0.2 | 2.85 | 2.99 | 40.9 | 0.093 % ff_hot | 12555 | 0.529 | reverted |

The bound figures of attempt 1 were taken with the trim table of section 5. Only the SCA2 tracks crossed a band there, each carrying about 4.5 fF of extra wiring, so the calibration asked for trims of 130 um to 170 um on the 4-unit sections of SCA1 and for more extension than a 2-unit lane has room for, and it was stopped in its fifth round.

In attempt 2 both arrays cross with the same units over the same lengths, and the calibration ends with 4-unit trims of 61 um to 91 um. Of the 1.7 fF left between the arrays, 0.5 fF couples the stubs of the two rows beside the row gap between the arrays, where the channel holds no shield across, 0.6 fF lies at switch S, and the rest around the crossing and the ends of the plate. The plate and the crossing add fixed capacitance to the top nodes, so a_c falls from 0.626 to 0.571 and the fine unit rises from 36.0 fF to 36.6 fF.

Attempt 3 removed the stub coupling, and with the sides alternating, the crossing lines of one side no longer lie next to each other. The P and N lanes side by side add about 40 fF of coupling between the sides, so a_c falls to 0.529, the value of the first drawn array, and the attempt was reverted for that.

In a scratch copy of the fine_node deck at tt, with every capacitor between SCA1 and SCA2 nets removed from the extracted array of attempt 2, bound_imbalance_ff reads 2.87 fF, against 1.77 fF for the array of section 5 treated the same way. Most of that comes from the buses themselves. In the bound state the replica adds 8.35 fF to bus Y when its switch closes, while the comparator adds 4.59 fF to bus X. The drawn replica input carries 2.6 fF of wiring, and its pair copies sit in the vdd well while the comparator's input pair has its body on its tail. In attempt 2 the SCA1 lines of the crossing, on metal4, also couple 2.1 fF more between sections of one side than the SCA2 lines on metal1, and the calibration levels this with ground capacitance on SCA2, which adds about 1 fF to the imbalance. The row stays unmet at 3.62 fF. The adc bench at tt on attempt 2 gave a code error of 0 LSB and no code off on its held inputs.

## 9 Phase non-overlaps with the control window

The phase bench holds the bit that must act first back by the width of the control window (`benches/control_window.inc`), as design review W5 asks. Each gap then reads the delay difference of two chains of phase_gen less that width. The attempts are listed in the following table, with the window in ns, the worst slow-corner output delay of the stock flow and the worst gap of the phase bench on the schematic.

| Attempt | Change | Window | Slow output delay | Worst gap | Result |
|---|---|---|---|---|---|
| 1 | Outputs through a mux after the decision register, as before | 0.30 to 1.00 | 3.52 ns | not run | the flow misses the window by 2.5 ns |
| 2 | Every output from its own register, the decision through one mux in front of it | 0.45 to 1.80 | 2.32 ns (set flip-flops) | not run | the flow misses by 0.52 ns |
| 3 | As 2, registers holding each bit against its reset value so that all reset to zero, clock pin driven by clkbuf_8 | 0.45 to 2.00 | 1.89 ns | -1.44 ns at ff_cold, -1.39 ns at tt | kept, flow met |
| 4 | As 3, register sizes and clock tree pushed (MATCH_CELL_FOOTPRINT 0, larger sink clusters, no port buffers, only dfrtp_4) | 0.45 to 1.80 | 1.86 to 1.98 ns | not run | no gain, reverted |

The window cannot be much narrower than 1.3 ns, because one register and its clock tree are about three times slower at the slow Liberty corner (ss, 1.60 V, 100 C) than at the fast one (ff, 1.95 V, -40 C). Lengthening the chains of phase_gen by the width would add about 1.5 ns at ff_cold and about 3.5 ns at ss_cold to each of the two dependent non-overlaps of cycle 2, far beyond the 0.6 ns of the timing budget and the 5.2 ns half cycle, so it was not tried. The gap rows therefore had to wait for a phase_gen that orders its dependent switches without relying on the arrival of the control bits.

Retiming the control word inside phase_gen was not tried either. A local clock edge would have to follow the bits by more than 1.55 ns at ff_cold, and a delay line of that length is about twice as long at ss_cold, while phase_gate_delay allows 0.7 ns from the buffer input of the held-back bit.

phase_gen was rebuilt with interlocks instead, in which each follower waits for the gate of its leader (doc/failures/phase-control-skew.md). The attempts ran the phase bench deck on edited netlists of phase_gen at ss_cold and ff_cold, and are listed in the following table with the worst gap at ff_cold and the two dependent non-overlaps of cycle 2 at ss_cold, in ns.

| Attempt | Change | Worst gap, ff_cold | Cycle 2, ss_cold | Result |
|---|---|---|---|---|
| 5 | Interlocks on every dependent edge, samp held by a C-element whose reset runs through three pfets in series, followers of en reading en_b | 0.112 (en to sec) | 0.691 | cycle 2 over its budget |
| 6 | As 5, reset through two pfets against a weak keeper, followers reading en_b through two inverters (en_idle) | 0.128 (samp to en) | 0.654 | samp_gb fell after the bench's 6 ns window at ss_cold, so that run printed no figures |
| 7 | As 6, samp_g driven through three inverters | 0.128 | 0.875 | reverted |
| 8 | Static C-element without a keeper, three inverters | 0.128 | 0.669 | superseded |
| 9 | As 8, one inverter of 6/3, reset pair at 4 um | 0.128 | 0.556 (0.549 at ss_hot) | superseded |
| 10 | As 9, reset pair at 6 um, samp_g inverter at 8/4 | 0.128 | 0.521 | superseded |
| 11 | As 10, samp_gb device at the top of the en_gate stack | 0.130 | 0.523 | reverted, en off 15 ps later |
| 12 | As 10, lvt en_gate stack at 1.68 um and lvt samp_g pull-down | 0.113 (samp to en) | 0.474 | superseded, samp to en near its floor |
| 13 | As 12, en_gate stack at 1.2 um, reset pair at 8 um | 0.126 | 0.486 | superseded, free fell only 16 ps before the late edge of a section at ff_cold |
| 14 | As 13, en_gate stack at 1.4 um, samp set stack at 3 um, section stacks at 1.2 um, free pull-downs at 1.68 um, sec_wait pull-down at L 1 um | 0.121 (samp to en) | 0.479 (0.468 at ss_hot) | kept, free falls 68 ps before the late edge of a section at ff_cold |

Each interlock delay is 1.8 to 2.1 times longer at ss_cold than at ff_cold, so the floor of 0.1 ns at ff_cold leaves little room under the 0.6 ns of cycle 2. Attempt 14 is the schematic. Run with `signoff sim` on the schematic, every row of the phase bench holds at the five corners, as listed in the following table in ns.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_gap_vcm_samp | 0.172 | 0.232 | 0.236 | 0.130 | 0.140 |
| phase_gap_samp_en | 0.164 | 0.247 | 0.232 | 0.121 | 0.129 |
| phase_gap_en_sec | 0.337 | 0.516 | 0.490 | 0.246 | 0.261 |
| phase_gap_sec_samp | 0.413 | 0.587 | 0.583 | 0.305 | 0.338 |
| phase_gap_s_data | 0.333 | 0.538 | 0.516 | 0.228 | 0.240 |
| phase_gap_sec_s | 0.550 | 0.837 | 0.799 | 0.394 | 0.423 |
| phase_gate_delay | 0.412 | 0.602 | 0.561 | 0.307 | 0.336 |
| phase_cycle2 | 0.336 | 0.479 | 0.468 | 0.251 | 0.269 |
| phase_equalize | 4.90 | 4.74 | 4.78 | 4.97 | 4.96 |

phase_cycle2 is a row at ss_cold and ss_hot only, and the other corners are printed for comparison. The phase generator draws 106.9 uW at tt in this bench, 83.0 to 149.4 uW over the corners. The planted circuit fault ties the samp_gb sense of the en_gate stack to drv_en, and gap_samp_en then reads -0.796 ns at tt, -1.106 ns at ss_cold, -1.111 ns at ss_hot, -0.584 ns at ff_cold and -0.659 ns at ff_hot on a patched copy. The adc bench at tt, run once on this schematic with the extracted array, converts all 16 held inputs to their ideal codes, agrees with the model on each, and reads 157.5 uW for the analog blocks and reference.

## 10 Coupling between section top plates

In the fine phase the isolated sections hold their level while others join the comparator node, so any capacitance between the top wiring of two sections moves the held level of one when the other joins. For two sections i and j, with C the extracted capacitance between two nets, the differential coupling D(i,j) = C(tp_i,tp_j) + C(tn_i,tn_j) - C(tp_i,tn_j) - C(tn_i,tp_j) carries a differential move of j into i, and the common-mode imbalance M(i,j) = C(tp_i,tp_j) + C(tp_i,tn_j) - C(tn_i,tn_j) - C(tn_i,tp_j) turns a common-mode move of j, such as the comparator's kickback, into a differential error on i (`doc/failures/split-array-isolated-section-coupling.md`). On the drawn array of section 8 the worst pairs at tt were D(0,1) = 75.3 fF, D(8,9) = 75.1 fF and D(0,3) = 13.3 fF, and M(2,1) = -6.7 fF and M(6,4) = 6.2 fF.

A scratch copy of the layout script put each unit's track on a net of its own, cut from its lane. Of the 37.6 fF between tp0 and tp1 about 17 fF lay between the channel tracks of columns 0 and 7, where the units of sections 0 and 1 alternate down the column, 11 fF between the lanes of the two sections in both bands and 9 fF in their trim rows. The smaller couplings came from neighbouring lanes, from the metal1 tracks under the plate and their via stacks, from the stubs of neighbouring rows facing each other across the channel, and from the drops of neighbouring switch columns, which run 0.6 um (P) or 0.7 um (N) apart down to the switches.

Every attempt below was drawn, had its trim table regenerated with `make layout-calibrate`, and was run with `signoff run signoff/split_array.toml` and `signoff sim signoff/sar8.toml fine_node` at tt and ss_cold, except where the table says not run. D and M are the worst pairs of the netlist that fine_node extracts at tt, section_ratio is the worst over tt, ss_cold and ff_hot, and a_c is the ratio bench's coarse_attenuation at tt. All figures are extracted. The attempts are listed in the following table, with capacitances in fF and the area in um².

| Attempt | Change | Worst D | Worst M | section_ratio | c_fine, tt / ss_cold | Bound, tt / ss_cold | Area | a_c | Result |
|---|---|---|---|---|---|---|---|---|---|
| 0 | Drawn array of section 8 | 75.3 (0,1) | -6.7 (2,1) | 0.093 % ff_hot | 40.9 / 41.9 | 3.62 / 3.80 | 12639 | 0.571 | starting point |
| 1 | Each 4-unit trim row between two vss lines, up to three rows a section | 59.0 (0,1) | 6.7 (6,4) | 0.093 % ff_hot | 40.9 / 41.9 | 4.11 / 4.30 | 13308 | 0.537 | superseded |
| 2 | A vss line between every two channel tracks, at a track pitch of 0.65 um. The P and N lanes of a section side by side with a vss line between sections in both bands, the P and N trim rows of a 4-unit section taking turns with a vss line between sections, and a vss line between the crossing lines of different sections. | 4.17 (0,1) | -2.90 (7,5) | 0.058 % ff_hot | 41.1 / 42.1 | 2.95 / 3.14 | 16136 | 0.433 | DRC failed, via3 pads 0.28 um from the new shields, superseded |
| 3 | Attempt 2 before calibration with the switch columns 2.6 um and 3.9 um apart, for a vss line between every two neighbouring drops | not run | not run | not run | 42.1 / not run | not run | not run | not run | reverted |
| 4 | Attempt 2 with a metal1 shield tied to the plate and strips of metal2 and metal3 between the tracks where they cross the plate. Drops stepped 0.7 um toward their own switch column under the lanes, with a vss line between neighbouring columns, and a metal4 vss line between neighbouring N drops over the P band, those columns 3.85 um apart instead of 3.3 um. Via3 pads beside shields at the least enclosure. | 1.35 (0,1) | 0.69 (6,4) | 0.058 % ff_hot | 41.4 / 42.4 | 2.96 / 3.15 | 16136 | 0.418 | superseded |
| 5 | Attempt 4 with the lanes of the heaviest sections at the top of the lower band | 1.38 (0,1) | 0.70 (6,4) | 0.048 % tt, others not run | 41.4 / not run | 3.05 / not run | 16136 | 0.418 | reverted |
| 6 | Attempt 4 with a vss line along each row gap of the channel, from the east shield to the shield under the next stub, and every channel shield cut to where tracks run on both sides of it | 0.81 (1,7) | 0.64 (2,3) | 0.058 % ff_hot | 41.4 / 42.4 | 2.47 / 2.67 | 16136 | 0.418 | kept |

Attempt 1 removed 7.5 to 9.8 fF, the part in the trim rows, from each of the four same-side pairs of 4-unit sections, since most of their coupling lies in the channels and the lanes. Attempt 3 lengthened the switch row of each array by 4.2 um, which added 1.0 fF to the fine node, so attempt 4 widened only the three steps where two N drops cross the P band side by side on metal4 for 9 um. The P drops of neighbouring columns still share about 5 um at 0.6 um inside the P band, which leaves 0.74 to 0.87 fF between sections 0 and 5, 7 and 1, 4 and 6, and 2 and 3 of each array, the largest couplings left. In attempt 5 the lanes of sections 6 and 3 moved up, which shortened their tracks in the lower band but lengthened their drops by as much, and the fine unit read 39.39 fF against 39.43 fF. Attempt 6 removed 0.12 to 0.18 fF between the stubs of neighbouring rows, which faced each other across the open channel above the shorter track.

The calibration holds every fine weight at its units times the fine unit, and the coarse top node of a side is the sum of its 16 fine weights less twice the capacitance between its sections, plus the buses and switches. Capacitance between two sections of one side therefore costs nothing in a_c, while the same capacitance to vss or to a top of the other side adds to the node. In attempt 6 the capacitance between sections of one side fell from 146.7 fF to 11.1 fF on the P side and from 138.5 fF to 10.2 fF on the N side, most of it now to vss and to the other side of the same section, and the shields and longer wiring raised the fine unit from 36.56 fF to 39.38 fF. The coarse top node grew from 947.7 fF to 1294.8 fF, and a_c fell from 0.571 to 0.418. Holding 0.571 without that coupling would need a fine unit of about 28.5 fF. Giving the P and N top of each section the same neighbours instead was not tried. The channel tracks of the 4-unit sections carry one side per column, so their coupling cannot become common mode without moving units, and a balance between lanes of unequal length would shift with every recalibration.

In attempt 6 no two sections couple by more than 0.87 fF (tp2 to tp3 and tp10 to tp11), every |D| is at most 0.81 fF and every |M| at most 0.64 fF at tt, and D(0,1) reads 0.20 fF. Only the P and N tops of one section couple by more than 1 fF, from 17.0 fF for section 0 down to 1.9 fF for section 6. SCA1 and SCA2 couple by 0.4 fF in all, against 1.7 fF before. The wider channels (11.3 um instead of 7.9 um) and the vss slots in both bands make the core 28 % larger, and the fine node gains 0.5 fF from the 1.85 um longer switch row of each array. The adc, staircase and trim benches were not run on this array.
