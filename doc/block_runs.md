# Block runs of the real-number model

The real-number model takes every parameter from block simulations made at the same corner, on the extracted split array and the schematics of the other cells. `scripts/block_runs.tcl` holds these runs, and the `model` and `adc` benches call them through `blocks::run`. They write the model's parameter file and return the figures printed beside it. The trim bench's per-sample linearity (`scripts/sample_linearity.tcl`) uses the matrix and bus runs alone.

## 1 Runs

Six ngspice decks are run at each corner, at most two at a time, and they are listed in the following table.

| Deck | Circuit | Analyses | Parameters |
|---|---|---|---|
| `block_matrix` | extracted array in the open state with the comparator in reset on its X buses, every top, bus and bottom plate on a source of its own | one 1 MHz ac run per top and bus | `self *`, `couple *` |
| `ratio_fine`, `ratio_coarse` | extracted array alone, from `ratio::run` | one 1 MHz ac run per top node and per bottom plate | none, `section_error_pct` and the fine totals of the shortfalls are printed |
| `trim` or `offset` | comparator with the trim deck's fine-phase source, from `scripts/trim_search.tcl` | trim at 1.8 V and 27 C, then the offset at the corner (`search`), or the offset at one code | `offset_mv` |
| `block_array` | extracted array with the comparator in reset on its buses, and a second copy in the sampling state with its sampling switches, plate drivers and `vcm_divider` | op, then 1 MHz ac runs in five switch states and at nine input levels | `crep_*`, `vcm`, `sampler_*` |
| `block_timing` | `phase_gen` driving the comparator, and a second comparator held in its evaluation state | `.noise` from 10 kHz to 100 GHz, then a 34 ns transient of three decisions | `noise_uv`, `delay_ns`, `clock_delay_ns` |

The capacitance matrix holds the 36 nodes that float in the fine phase with S open: the tops tp0 to tp15 and tn0 to tn15 and the buses x_p, y_p, x_n and y_n. Every section switch, S, the short, the vcm switch and the replica switch are off, and the comparator input is in the X buses. Each of these nodes is driven in turn, and the imaginary currents of all the other sources give its self capacitance, its coupling to every other floating node and its coupling to each of the 32 bottom plates. A coupling between two floating nodes is read from both ends, and the two readings must agree within 0.05 fF plus 1 %, else the block run fails. The off switches are not exactly reciprocal, so a top and its bus read up to 0.013 fF apart at ff_hot, and their mean is kept. The channel of a closed switch is not read, since the model holds no charge injection. The parameter file carries the matrix as `self NODE` and `couple NODE OTHER` lines in fF, each pair once in a fixed order, and the model refuses a file with an entry missing, repeated or garbled.

The bus capacitances are read with every section open and S open, so that each bus is driven alone: `cx` on X, `cy` on Y, and `crep` as what the replica adds to Y when it is switched on. The fine-state total with S closed is checked against cx + cy. The relations of the bound state (bus X equal to cx plus the fine weights of SCA1) hold on the extracted array only within the coupling between the top lines of one SCA, because the fine weight of each section includes that coupling, and it lies inside the bus once the sections are joined. The difference of each bus is printed as `bound_x_p_shortfall_ff` and its companions (section 3).

The sampler's time constant is the lag of bottom plate bp7 behind a 500 Ohm source, taken from the phase of the ac transfer at 1 MHz. That lag is the delay which a ramp input sees, the quantity the model multiplies by the input slope. A 2 kOhm and 0.5 pF check network on the same source must read 1 ns within 3 %, else the run fails. The copy is in the sampling state (sections, S, short and vcm switch closed), with side N at the mirror level of side P.

The comparator's decision delay is taken from the comparator clock edge to the crossing of `out` at half the supply, for 1 mV beyond the comparator's own offset at its trim code, on the two decisions after the first, where the latch must flip. The clock delay runs from the falling edge of `clk` at the phase generator's input to the rise of `comp_clk`, so it is measured rather than taken from the 0.5 ns budget.

The noise is an estimate. The second comparator has its clock held high and both first-stage outputs held at 0.2 V (mid-integration) by voltage sources, whose currents reach the `.noise` output through noiseless current-controlled sources. The input-referred density is weighted by sinc^2(pi f T) of an integrator of time T, and integrated. T is the time from the comparator clock edge until the mean of the first-stage outputs reaches 0.4 V in the transient, about the second stage's threshold. Flicker noise below 10 kHz is left out.

## 2 Model bench

The `model` bench (`benches/model.tcl`) runs the block runs with the comparator trimmed by the trim procedure, writes the parameter file, and runs the model for the SNDR of a -1 dBFS tone near 3.9 MHz (noise on, seed 1), the code edges without noise, and the edges again with the offset at +4 mV and -4 mV, the trim row's limit. The figures of `signoff sim signoff/sar8.toml model` at each corner on commit aace373 are listed in the following table. Every figure comes from the model on the capacitance matrix of the extracted array, with the schematic comparator, sampler and phase generator. The CPU time of the whole `signoff sim` run at tt was 75 s.

| Corner | sndr_db | dnl_lsb | inl_lsb | missing_codes | DNL at +4 / -4 mV | noise_uv | delay_ns | clock_delay_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 48.16 | 0.127 | 0.144 | 0 | 0.529 / 0.528 | 251 | 1.40 | 0.047 |
| ss_cold | 48.40 | 0.118 | 0.134 | 0 | 0.466 / 0.465 | 167 | 1.79 | 0.078 |
| ss_hot | 48.19 | 0.117 | 0.131 | 0 | 0.468 / 0.468 | 268 | 2.30 | 0.064 |
| ff_cold | 48.11 | 0.138 | 0.157 | 0 | 0.599 / 0.599 | 215 | 0.77 | 0.037 |
| ff_hot | 47.70 | 0.136 | 0.154 | 0 | 0.605 / 0.604 | 326 | 1.19 | 0.036 |

The sndr, dnl and missing_codes rows hold at every corner. The stretch row sndr_48 misses at ff_hot by 0.30 dB. With the offset at the trim row's limit the DNL exceeds 0.5 LSB at tt and at both fast corners, and no code is missing. The nominal comparator trims to code 16 at every corner, with 0.016 mV left. No two sections of the array couple by more than 0.87 fF (`top_coupling_max_ff`), and the coupling that remains moves the DNL from about 0.02 LSB to 0.12 to 0.14 LSB.

The sampler's lag at tt rises from 0.556 ns at 0 V to 0.807 ns at 1.05 V (0.251 ns of spread). The sampler bench's step time constants on the schematic read 0.663 ns at most and 0.219 ns of spread at tt. The block run sees the extracted bottom plates and the path through the section switches to the buses, which that bench does not hold.

The adc bench at ff_cold on commit aace373 converted its 16 held inputs to their ideal codes, and the model, on block runs at the deck's trim code 16, converted them alike (model_agree_lsb 0).

## 3 Buses

The bus capacitances at each corner are listed in the following table, in fF, from the same runs. The shortfall is that of bound bus X of side P.

| Corner | cx_p | cy_p | crep_p | cx_n | cy_n | crep_n | Fine total, P | Shortfall |
|---|---|---|---|---|---|---|---|---|
| tt | 22.11 | 18.63 | 8.32 | 22.62 | 17.33 | 8.30 | 41.40 | 5.6 |
| ss_cold | 23.03 | 19.32 | 8.44 | 23.53 | 18.02 | 8.42 | 42.57 | 11.4 |
| ss_hot | 23.13 | 19.61 | 8.66 | 23.63 | 18.31 | 8.64 | 43.45 | 3.7 |
| ff_cold | 21.05 | 17.62 | 7.97 | 21.55 | 16.32 | 7.96 | 39.19 | 8.2 |
| ff_hot | 20.45 | 17.85 | 9.07 | 20.94 | 16.55 | 9.05 | 40.28 | -13.5 |

The model shares charge on the matrix, which holds the coupling between the top lines of joined sections inside the bus, so cx and cy are printed only.

## 4 Per-sample linearity

The trim bench runs, after trimming each sample, the model's code-edge search with that sample's own signed offset at the condition, once on the extracted capacitance matrix without mismatch and once on the matrix of the sample's own MIM draw. The kit scales each cap_mim_m3_1 unit by 1 + mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1) * sw_mm_cmim / sqrt(W L), and signoff's samples set MC_MM_SWITCH to 1. The matrix deck therefore runs its control block twice in one ngspice run: first with the sample's draw, then after `alterparam mismatch_factor = 0` and `reset`. The second pass gives the matrix of the run without samples exactly (self capacitance of tp0 158.619 fF at ss_cold, -40 C, against 158.654 fF with the draw of sample 1). The replica's capacitance comes from the sample's own run, and the delays of the parameter file are the timing budget's (3 ns and 0.5 ns), since code edges from held inputs without noise do not depend on them.

The kit on this machine sets sw_mm_cmim to 4.7e-3, which gives a relative sigma of 0.47 % / sqrt(W L), or 0.166 % for a 2.68 um unit with the kit's 0.15 um edge growth. The drawn weights of samples 1 and 2 moved by 0.07 % to 0.18 % from the nominal ones in a run of the trim bench on commit 391f7d7. The random term of DNL is therefore about six times smaller than the 1.04 % per unit that the plan's review took.

The trim bench at ss_cold (`signoff sim signoff/sar8.toml trim --corner ss_cold -j 4` on commit aace373) read sample_dnl_lsb from 0.117 to 0.280 LSB over its 30 samples at -40 C and 85 C, the worst for sample 29 at -40 C, with no missing code, and every sample stayed within 0.5 LSB with its own MIM draw as well.
