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

The `model` bench (`benches/model.tcl`) runs the block runs with the comparator trimmed by the trim procedure, writes the parameter file, and runs the model for the SNDR of a -1 dBFS tone near 3.9 MHz (noise on, seed 1), the code edges without noise, and the edges again with the offset at +4 mV and -4 mV, the trim row's limit. The figures of `signoff sim signoff/sar8.toml model` at each corner on commit 0fabedb are listed in the following table. Every figure comes from the model with parameters from the extracted array and the schematic comparator, sampler and phase generator.

| Corner | sndr_db | dnl_lsb | inl_lsb | missing_codes | DNL at +4 / -4 mV | noise_uv | delay_ns | clock_delay_ns | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 48.31 | 0.077 | 0.097 | 0 | 0.462 / 0.462 | 250 | 1.40 | 0.047 | 43 s |
| ss_cold | 48.51 | 0.068 | 0.087 | 0 | 0.406 / 0.406 | 166 | 1.79 | 0.078 | 41 s |
| ss_hot | 48.29 | 0.073 | 0.095 | 0 | 0.411 / 0.411 | 267 | 2.31 | 0.064 | 39 s |
| ff_cold | 48.25 | 0.083 | 0.098 | 0 | 0.522 / 0.522 | 214 | 0.77 | 0.037 | 52 s |
| ff_hot | 47.89 | 0.108 | 0.144 | 0 | 0.519 / 0.519 | 326 | 1.18 | 0.036 | 39 s |

The sndr, dnl and missing_codes rows hold at every corner. The stretch row sndr_48 misses at ff_hot by 0.11 dB. With the offset at the trim row's limit the DNL exceeds 0.5 LSB at both fast corners, and no code is missing. The nominal comparator trims to code 16 at every corner, with 0.016 mV left. The block runs alone take about 35 s of CPU time a corner with the trim search, and about 21 s with a fixed code.

The sampler's lag at tt rises from 0.556 ns at 0 V to 0.807 ns at 1.05 V (0.251 ns of spread). The sampler bench's step time constants on the schematic read 0.663 ns at most and 0.219 ns of spread at tt. The block run sees the extracted bottom plates and the path through the section switches to the buses, which that bench does not hold.

## 3 Buses

The bus capacitances at each corner are listed in the following table, in fF, from the same runs.

| Corner | cx_p | cy_p | crep_p | cx_n | cy_n | crep_n | Fine total, P | Shortfall of bound X, P |
|---|---|---|---|---|---|---|---|---|
| tt | 21.86 | 18.38 | 8.32 | 22.42 | 17.13 | 8.30 | 40.90 | 141.8 |
| ss_cold | 22.78 | 19.07 | 8.43 | | | | | |
| ss_hot | 22.88 | 19.36 | 8.65 | | | | | |
| ff_cold | 20.80 | 17.37 | 7.97 | | | | | |
| ff_hot | 20.19 | 17.60 | 9.07 | | | | | |

The model shares charge over cx, cy, crep and the fine weights, so its coarse-phase top node is larger than the array's by about the shortfall of both buses, and its coarse attenuation smaller. That makes the model's coarse steps more sensitive to comparator offset and noise than the circuit.

## 4 Per-sample linearity

The trim bench runs, after trimming each sample, the model's code-edge search with that sample's own signed offset at the condition, once on the extracted weights without mismatch and once on the weights of the sample's own MIM draw. The kit scales each cap_mim_m3_1 unit by 1 + mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1) * sw_mm_cmim / sqrt(W L), and signoff's samples set MC_MM_SWITCH to 1. Both weight decks therefore run their control block twice in one ngspice run: first with the sample's draw, then after `alterparam mismatch_factor = 0` and `reset`. The second pass gives the weights of the run without samples exactly (cc_p0 79.9283 fF and cf_p0 158.619 fF at ss_cold, -40 C, in both). The bus capacitances come from the sample's own run, and the delays of the parameter file are the timing budget's (3 ns and 0.5 ns), since code edges from held inputs without noise do not depend on them.

The kit on this machine sets sw_mm_cmim to 4.7e-3, which gives a relative sigma of 0.47 % / sqrt(W L), or 0.166 % for a 2.68 um unit with the kit's 0.15 um edge growth. The drawn weights of the two samples run moved by 0.07 % to 0.18 % from the nominal ones. The random term of DNL is therefore about six times smaller than the 1.04 % per unit that the plan's review took.

A run of `signoff sim signoff/sar8.toml trim --corner ss_cold --samples 2 --at temp=-40` took 64 s of CPU time, 32 s a sample, against 22 s a sample for the trim alone. It read sample_dnl_lsb 0.068 and 0.140, sample_dnl_mim_lsb 0.085 and 0.142, no missing code, and both samples passing. The 30-sample runs at -40 and 85 C were not made.
