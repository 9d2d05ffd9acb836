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

The bus capacitances are read with every section open and S open, so that each bus is driven alone: `cx` on X, `cy` on Y, and `crep` as what the replica adds to Y when it is switched on. The fine-state total with S closed is checked against cx + cy. The relations of the bound state (bus X equal to cx plus the fine weights of SCA1) do not hold on the extracted array, because the fine weight of each section includes its coupling to the other top lines of its SCA, and that coupling lies inside the bus once the sections are joined. On the extracted array at tt the sum over one SCA exceeds the bound-state reading by 131 to 142 fF, so that relation would give cx near -120 fF. The shortfall of each bus is printed as `bound_x_p_shortfall_ff` and its companions (section 3).

The sampler's time constant is the lag of bottom plate bp7 behind a 500 Ohm source, taken from the phase of the ac transfer at 1 MHz. That lag is the delay which a ramp input sees, the quantity the model multiplies by the input slope. A 2 kOhm and 0.5 pF check network on the same source must read 1 ns within 3 %, else the run fails. The copy is in the sampling state (sections, S, short and vcm switch closed), with side N at the mirror level of side P.

The comparator's decision delay is taken from the comparator clock edge to the crossing of `out` at half the supply, for 1 mV beyond the comparator's own offset at its trim code, on the two decisions after the first, where the latch must flip. The clock delay runs from the falling edge of `clk` at the phase generator's input to the rise of `comp_clk`, so it is measured rather than taken from the 0.5 ns budget.

The noise is an estimate. The second comparator has its clock held high and both first-stage outputs held at 0.2 V (mid-integration) by voltage sources, whose currents reach the `.noise` output through noiseless current-controlled sources. The input-referred density is weighted by sinc^2(pi f T) of an integrator of time T, and integrated. T is the time from the comparator clock edge until the mean of the first-stage outputs reaches 0.4 V in the transient, about the second stage's threshold. Flicker noise below 10 kHz is left out.

## 2 Model bench

The `model` bench (`benches/model.tcl`) runs the block runs with the comparator trimmed by the trim procedure, writes the parameter file, and runs the model for the SNDR of a -1 dBFS tone near 3.9 MHz (noise on, seed 1), the code edges without noise, and the edges again with the offset at +4 mV and -4 mV, the trim row's limit. The figures of `signoff sim signoff/sar8.toml model` at each corner on commit 5059408 are listed in the following table. Every figure comes from the model with parameters from the extracted array and the schematic comparator, sampler and phase generator. The CPU time is that of the whole `signoff sim` run.

| Corner | sndr_db | dnl_lsb | inl_lsb | missing_codes | DNL at +4 / -4 mV | noise_uv | delay_ns | clock_delay_ns | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 48.31 | 0.077 | 0.097 | 0 | 0.462 / 0.462 | 251 | 1.40 | 0.047 | 38 s |
| ss_cold | 48.51 | 0.068 | 0.087 | 0 | 0.406 / 0.406 | 167 | 1.79 | 0.078 | 37 s |
| ss_hot | 48.29 | 0.073 | 0.095 | 0 | 0.411 / 0.411 | 268 | 2.31 | 0.064 | 36 s |
| ff_cold | 48.24 | 0.083 | 0.098 | 0 | 0.522 / 0.522 | 215 | 0.77 | 0.037 | 46 s |
| ff_hot | 47.89 | 0.108 | 0.144 | 0 | 0.519 / 0.519 | 326 | 1.18 | 0.036 | 36 s |

The sndr, dnl and missing_codes rows hold at every corner. The stretch row sndr_48 misses at ff_hot by 0.11 dB. With the offset at the trim row's limit the DNL exceeds 0.5 LSB at both fast corners, and no code is missing. The nominal comparator trims to code 16 at every corner, with 0.016 mV left. The block runs alone take about 35 s of CPU time a corner with the trim search, and about 21 s with a fixed code. The model of these runs knew each section by a coarse and a fine weight only, and so held no coupling between the top lines of different sections.

The model now holds the capacitance matrix of section 1. The same command on commit c954ed8 at three corners gave the figures of the following table, next to those of its parent commit 15e691f on the same machine. Every figure comes from the model on the extracted array, and the CPU time is that of the whole `signoff sim` run.

| Corner | Model | sndr_db | dnl_lsb | inl_lsb | missing_codes | DNL at +4 / -4 mV | CPU time |
|---|---|---|---|---|---|---|---|
| tt | weights, 15e691f | 48.31 | 0.077 | 0.097 | 0 | 0.462 / 0.462 | 52 s |
| tt | matrix, c954ed8 | 46.15 | 0.388 | 0.811 | 0 | 0.548 / 0.549 | 65 s |
| ff_cold | weights, 15e691f | 48.24 | 0.083 | 0.098 | 0 | 0.522 / 0.522 | 56 s |
| ff_cold | matrix, c954ed8 | 45.89 | 0.427 | 0.883 | 0 | 0.604 / 0.605 | 72 s |
| ff_hot | weights, 15e691f | 47.89 | 0.108 | 0.144 | 0 | 0.519 / 0.519 | 45 s |
| ff_hot | matrix, c954ed8 | 45.63 | 0.427 | 0.905 | 0 | 0.606 / 0.607 | 56 s |

The sndr row now misses at ff_cold and ff_hot, and the dnl and missing_codes rows hold. The narrowest codes are 3 and 12 and their repeats every 16 codes (0.58 LSB wide at ff_cold), each next to a wide one (2 and 13), and the INL swings by about 0.4 LSB within each 16-code interval. The transistor converter reads code 12 only 0.1 to 0.3 LSB wide at ff_cold, so part of the error is not in the model. The comparator's kickback on the common mode of the fine node (`doc/failures/split-array-isolated-section-coupling.md`) is one such part.

The same parameter files with every coupling between two tops set to zero, each top's self capacitance kept, give 48.35 dB, 0.020 LSB DNL and 0.031 LSB INL at tt, 48.32 dB, 0.016 LSB and 0.027 LSB at ff_cold, and 47.97 dB, 0.034 LSB and 0.054 LSB at ff_hot. At tt, zeroing the couplings within each side alone leaves 0.64 LSB of DNL, and zeroing those between the sides alone leaves 0.28 LSB, so both kinds of coupling act and partly cancel.

The sampler's lag at tt rises from 0.556 ns at 0 V to 0.807 ns at 1.05 V (0.251 ns of spread). The sampler bench's step time constants on the schematic read 0.663 ns at most and 0.219 ns of spread at tt. The block run sees the extracted bottom plates and the path through the section switches to the buses, which that bench does not hold.

The adc bench ran once, at tt on commit 391f7d7, and took 21.8 min of CPU time (353 s of wall time). Its 16 held inputs all converted to their ideal codes, the model converted them alike with the block runs at trim code 16, and model_agree_lsb read 0. The other corners were not run. With the parameters of the `model` bench, which trim to the same code 16, the model converts all 16 inputs to their ideal codes at every corner, and the CI run of commit f29064f read transistor codes at most one code off, so the agreement is expected within 1 LSB there.

## 3 Buses

The bus capacitances at each corner are listed in the following table, in fF, from the same runs. The shortfall is that of bound bus X of side P.

| Corner | cx_p | cy_p | crep_p | cx_n | cy_n | crep_n | Fine total, P | Shortfall |
|---|---|---|---|---|---|---|---|---|
| tt | 21.86 | 18.38 | 8.32 | 22.42 | 17.13 | 8.30 | 40.90 | 141.8 |
| ss_cold | 22.78 | 19.07 | 8.43 | 23.34 | 17.82 | 8.42 | 42.07 | 147.6 |
| ss_hot | 22.88 | 19.36 | 8.65 | 23.44 | 18.11 | 8.64 | 42.95 | 139.9 |
| ff_cold | 20.80 | 17.37 | 7.97 | 21.36 | 16.12 | 7.96 | 38.69 | 144.4 |
| ff_hot | 20.19 | 17.60 | 9.07 | 20.74 | 16.34 | 9.05 | 39.77 | 122.7 |

Before the capacitance matrix, the model shared charge over cx, cy, crep and the fine weights, so its coarse-phase top node was larger than the array's by about the shortfall of both buses. The matrix holds the coupling between the top lines of joined sections inside the bus, so cx and cy are printed only.

## 4 Per-sample linearity

The trim bench runs, after trimming each sample, the model's code-edge search with that sample's own signed offset at the condition, once on the extracted capacitance matrix without mismatch and once on the matrix of the sample's own MIM draw. The kit scales each cap_mim_m3_1 unit by 1 + mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1) * sw_mm_cmim / sqrt(W L), and signoff's samples set MC_MM_SWITCH to 1. The matrix deck therefore runs its control block twice in one ngspice run: first with the sample's draw, then after `alterparam mismatch_factor = 0` and `reset`. The second pass gives the matrix of the run without samples exactly (self capacitance of tp0 158.619 fF at ss_cold, -40 C, against 158.654 fF with the draw of sample 1). The replica's capacitance comes from the sample's own run, and the delays of the parameter file are the timing budget's (3 ns and 0.5 ns), since code edges from held inputs without noise do not depend on them.

The kit on this machine sets sw_mm_cmim to 4.7e-3, which gives a relative sigma of 0.47 % / sqrt(W L), or 0.166 % for a 2.68 um unit with the kit's 0.15 um edge growth. The drawn weights of the two samples run moved by 0.07 % to 0.18 % from the nominal ones. The random term of DNL is therefore about six times smaller than the 1.04 % per unit that the plan's review took.

Two runs of `signoff sim signoff/sar8.toml trim --corner ss_cold --samples 2` were made. At -40 C (on the files of commit 391f7d7) the run took 64 s of CPU time, 32 s a sample, against 22 s a sample for the trim alone, and read sample_dnl_lsb 0.068 and 0.140 and sample_dnl_mim_lsb 0.085 and 0.142. At 85 C (on commit a9596c6) it took 53 s and read 0.081 and 0.151, and 0.101 and 0.153 with the draws. No code was missing and both samples passed at both temperatures. These runs used the model without the coupling between section tops.

With the capacitance matrix, `signoff sim signoff/sar8.toml trim --corner ss_cold --samples 2` on commit c954ed8 took 116 s of CPU time for both samples at both temperatures. It read sample_dnl_lsb 0.353 and 0.401 at -40 C and 0.379 and 0.404 at 85 C (samples 1 and 2), and sample_dnl_mim_lsb 0.352, 0.400, 0.378 and 0.403 in the same order. No code was missing and both samples passed. The 30-sample runs were not made.
