# Block runs of the real-number model

The real-number model takes every parameter from block simulations made at the same corner, on the extracted split array and the schematics of the other cells. `scripts/block_runs.tcl` holds these runs, and the `model` and `adc` benches call them through `blocks::run`. They write the model's parameter file and return the figures printed beside it. The trim bench's per-sample linearity (`scripts/sample_linearity.tcl`) uses the array and bus runs alone.

## 1 Runs

Five ngspice decks are run at each corner, at most two at a time, and they are listed in the following table.

| Deck | Circuit | Analyses | Parameters |
|---|---|---|---|
| `ratio_fine`, `ratio_coarse` | extracted array alone, from `ratio::run` | one 1 MHz ac run per top node and per bottom plate | `cc_*`, `cf_*` |
| `trim` or `offset` | comparator with the trim deck's fine-phase source, from `scripts/trim_search.tcl` | trim at 1.8 V and 27 C, then the offset at the corner (`search`), or the offset at one code | `offset_mv` |
| `block_array` | extracted array with the comparator in reset on its buses, and a second copy in the sampling state with its sampling switches, plate drivers and `vcm_divider` | op, then 1 MHz ac runs in five switch states and at nine input levels | `cx_*`, `cy_*`, `crep_*`, `vcm`, `sampler_*` |
| `block_timing` | `phase_gen` driving the comparator, and a second comparator held in its evaluation state | `.noise` from 10 kHz to 100 GHz, then a 34 ns transient of three decisions | `noise_uv`, `delay_ns`, `clock_delay_ns` |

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

The sndr, dnl and missing_codes rows hold at every corner. The stretch row sndr_48 misses at ff_hot by 0.11 dB. With the offset at the trim row's limit the DNL exceeds 0.5 LSB at both fast corners, and no code is missing. The nominal comparator trims to code 16 at every corner, with 0.016 mV left. The block runs alone take about 35 s of CPU time a corner with the trim search, and about 21 s with a fixed code.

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

The model shares charge over cx, cy, crep and the fine weights, so its coarse-phase top node is larger than the array's by about the shortfall of both buses, and its coarse attenuation smaller. That makes the model's coarse steps more sensitive to comparator offset and noise than the circuit.

## 4 Per-sample linearity

The trim bench runs, after trimming each sample, the model's code-edge search with that sample's own signed offset at the condition, once on the extracted weights without mismatch and once on the weights of the sample's own MIM draw. The kit scales each cap_mim_m3_1 unit by 1 + mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1) * sw_mm_cmim / sqrt(W L), and signoff's samples set MC_MM_SWITCH to 1. Both weight decks therefore run their control block twice in one ngspice run: first with the sample's draw, then after `alterparam mismatch_factor = 0` and `reset`. The second pass gives the weights of the run without samples exactly (cc_p0 79.9283 fF and cf_p0 158.619 fF at ss_cold, -40 C, in both). The bus capacitances come from the sample's own run, and the delays of the parameter file are the timing budget's (3 ns and 0.5 ns), since code edges from held inputs without noise do not depend on them.

The kit on this machine sets sw_mm_cmim to 4.7e-3, which gives a relative sigma of 0.47 % / sqrt(W L), or 0.166 % for a 2.68 um unit with the kit's 0.15 um edge growth. The drawn weights of the two samples run moved by 0.07 % to 0.18 % from the nominal ones. The random term of DNL is therefore about six times smaller than the 1.04 % per unit that the plan's review took.

Two runs of `signoff sim signoff/sar8.toml trim --corner ss_cold --samples 2` were made. At -40 C (on the files of commit 391f7d7) the run took 64 s of CPU time, 32 s a sample, against 22 s a sample for the trim alone, and read sample_dnl_lsb 0.068 and 0.140 and sample_dnl_mim_lsb 0.085 and 0.142. At 85 C (on commit a9596c6) it took 53 s and read 0.081 and 0.151, and 0.101 and 0.153 with the draws. No code was missing and both samples passed at both temperatures. The 30-sample runs were not made.
