# sar8 datasheet

## 1 Description

sar8 is an 8-bit, 8 MS/s fully differential SAR ADC hard macro in SKY130 for the I and Q baseband of a low-IF 2.4 GHz receiver. It converts a 2.4 Vpp differential input against a 1.2 V reference in 12 cycles of a 96 MHz clock. The DAC is a multi-step capacitor-splitting array of 16 fF MIM units: the two split arrays of each side resolve the four MSBs together, the second array then takes the other bound of the 16-code interval, and the four LSBs are found by charge sharing between sections of both arrays on the comparator node. A 5-bit capacitive trim on the comparator cancels its offset in production.

```
 inp, inn --[sample_switch x64]--+ bottom plates         +----------------------+
 vref -----[plate_driver x64]----+                       | comparator           |
                                                         | vref-biased tail,    |--> decision --> sar8_control
    split_array: SCA1 --X--+--S--+--Y-- SCA2 ------------| 5-bit trim, SR latch |       (SystemVerilog)
                 short and vcm switch on X and Y          +----------------------+            |
                 comparator replica on Y (coarse and bound steps only)              control word|
 vcm_divider (0.5 V from vref)    clk 96 MHz --> phase_gen <--------------------------------------+
```

Every figure below names its source. The leaf cells are simulated from their schematics with estimated wire loads, the split arrays of both sides from their drawn layout extracted with wiring capacitance, and the logic runs in ngspice through d_cosim. Rows marked as model come from the real-number model `model/sar8_model.sv`, whose parameters are taken from block runs of the same blocks at the same corner.

## 2 Pins

The pins of the macro are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | Differential input, each 0 to 1.2 V around a 0.6 V common mode, driven through 500 Ohm |
| `vref` | in | 1.2 V reference, full scale is plus and minus `vref` |
| `clk` | in | 96 MHz clock, every control change at its rising edge |
| `rst_n` | in | Asynchronous reset, active low |
| `trim4` .. `trim0` | in | Comparator offset trim, offset binary, code 16 gives zero trim |
| `code[7:0]` | out | Output code, offset binary, 128 at zero input |
| `valid` | out | High for one cycle when a new code is present |
| `vdda`, `vss` | supply | Analog supply |
| logic supply | supply | `sar8_control` and the buffers into `phase_gen`, at the analog supply's voltage |

## 3 Operating conditions

The macro is specified over the five corners of the following table. The reference is held at 1.2 V at every corner.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -40 C | low |
| ff_hot | fast | 1.98 V | 85 C | low |

The trim is applied at 1.8 V and 27 C on the part's own process and holds over the whole range.

## 4 Timing

A conversion takes 12 cycles of `clk`, two of which sample, so the rate is 8 MS/s at 96 MHz. The comparator resets while `clk` is high and decides while it is low. The first conversion after reset is discarded, and `valid` rises one cycle after the cycle 0 that registers the last bit. The control logic's outputs leave their registers between 0.45 ns and 2.00 ns after the rising edge of `clk` (`benches/control_window.inc`), a window that the stock flow holds at its slow and fast corners and that the transistor benches take as the register delay and as skew between control bits.

## 5 Performance

Every figure of this section comes from `signoff run signoff/sar8.toml` within `make test`, run by `.ci/run` on a clean clone of commit 28fc0a4 with an empty home folder. The run ended SIGNOFF OPEN, with the three unmet rows of section 10 listed in `signoff/pending`. The converter rows are given at each corner in the following table. The adc and staircase rows come from transistors with the extracted array, the model rows from the model on the capacitance matrix of the extracted array and the block runs of the same corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| codes_corners, worst code error on 16 held inputs (LSB) | at most 1 | 0 | 0 | 0 | 0 | 1 | adc, extracted |
| power, analog blocks and reference (uW) | at most 300 at tt | 157.8 | 144.2 | 126.0 | 219.4 | 196.2 | adc, extracted |
| model_agreement (LSB) | at most 1 | 0 | 0 | 0 | 0 | 1 | adc and model |
| staircase_dnl, codes 11 to 14 and 18 to 20 (LSB) | at most 0.5 | | | | 0.40 | | staircase, extracted |
| staircase_missing_codes | 0 | | | | 0 | | staircase, extracted |
| sndr (dB) | at least 46 | 48.16 | 48.40 | 48.19 | 48.11 | 47.70 | model |
| dnl (LSB) | at most 0.5 | 0.127 | 0.118 | 0.117 | 0.138 | 0.136 | model |
| missing_codes | 0 | 0 | 0 | 0 | 0 | 0 | model |

The two inputs off their code at ff_hot (88 and 136) are each one code low in the middle of a 16-code interval, where the first fine decision sets the transition. The gate lines of the section switches shift the levels held by the N tops when the switches open in cycle 7, which the model does not hold (section 10). The staircase row measures the widths of codes 11 to 14 and 18 to 20 at ff_cold from 55 held inputs 0.2 LSB apart, and code 12 is the narrowest at 0.6 LSB. The stretch rows read codes_120mhz 0 LSB at tt (10 MS/s with a 120 MHz clock) and sndr_48 47.70 dB at ff_hot, the one corner below 48 dB.

The rows of the blocks are given in the following table, in ns unless a unit is named.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| comparator_decision, 1 mV of either sign | at most 3 | 1.40 | 1.78 | 2.30 | 0.77 | 1.18 | schematic |
| comparator_wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| sampler_tau, 500 Ohm source | at most 2.5 | 0.66 | 0.75 | 0.74 | 0.61 | 0.60 | schematic |
| sampler_spread | at most 0.2 | | 0.255 | | | | schematic |
| fine_node_capacitance (fF) | at most 32 | 41.4 | 42.4 | 43.4 | 39.2 | 40.5 | extracted |
| bound_balance (fF) | at most 1 | 2.47 | 2.67 | 2.63 | 2.41 | 2.66 | extracted |
| phase_gap_vcm_samp | at least 0.1 | 0.172 | 0.232 | 0.236 | 0.130 | 0.140 | schematic |
| phase_gap_samp_en | at least 0.1 | 0.164 | 0.247 | 0.232 | 0.121 | 0.129 | schematic |
| phase_gap_en_sec | at least 0.1 | 0.337 | 0.516 | 0.490 | 0.246 | 0.261 | schematic |
| phase_gap_sec_samp | at least 0.1 | 0.413 | 0.587 | 0.583 | 0.305 | 0.338 | schematic |
| phase_gap_s_data | at least 0.1 | 0.333 | 0.538 | 0.516 | 0.228 | 0.240 | schematic |
| phase_gap_sec_s | at least 0.1 | 0.550 | 0.837 | 0.799 | 0.394 | 0.423 | schematic |
| phase_gate_delay | at most 0.7 | 0.41 | 0.60 | 0.56 | 0.31 | 0.34 | schematic |
| phase_cycle2 | at most 0.6 | | 0.48 | 0.47 | | | schematic |
| phase_equalize | at least 2 | 4.90 | 4.74 | 4.78 | 4.97 | 4.96 | schematic |

The phase gaps are read with the control window's width (1.55 ns) applied as adverse skew to the bit that must act first. The rows held at one condition are listed in the following table.

| Row | Limit | Figure | Condition | Source |
|---|---|---|---|---|
| codes_typical | at most 1 LSB | 0 LSB | tt | adc, extracted |
| comparator_delay | at most 3 ns | 1.78 ns | ss_cold | schematic |
| trim_offset, 30 samples | at most 4 mV | 2.33 mV (-40 C), 1.70 mV (85 C) | ss_cold, trimmed at 1.8 V and 27 C | schematic |
| pretrim_offset, 30 samples (printed) | none | 0.86 to 17.2 mV | ss_cold, -40 and 85 C | schematic |
| sample_dnl, 30 trimmed samples | at most 0.5 LSB | 0.280 LSB (-40 C), 0.213 LSB (85 C) | ss_cold | model on the extracted matrix |
| sample_missing_codes | 0 | 0 | ss_cold, -40 and 85 C | model on the extracted matrix |
| sample_yield_mim (stretch) | at least 0.87 | 1.0 (30 of 30 at each temperature) | ss_cold | model with each sample's MIM draw |
| logic_bench, failed checks | 0 | 0 | every code and seeded inputs | RTL with the model |
| logic_reset, unknown outputs after reset | 0 | 0 | | Icarus |
| flow_violations | 0 | 0 | | stock flow, sky130hd |
| flow_setup | at least 0 ns | 0.11 ns | slow and fast corners, 5 % derate | stock flow |
| flow_hold | at least 0 ns | 0.070 ns | slow and fast corners, 5 % derate | stock flow |
| logic_power (printed) | none | 687 uW | typical, 96 MHz | stock flow |

The drawn array passes DRC, LVS and its own ratio row (0.058 % worst against 0.15 %, ff_hot) in `signoff/split_array.toml` in the same run.

## 6 Offset trim

The trim runs on the whole converter at 1.8 V and 27 C with both inputs shorted at the 0.6 V common mode through the source impedance. A binary search over the five trim bits sets the code toward half of the MSB decisions high, and the code with the smaller residual of the two on which the search ends is written to the trim pins. Each decision is one conversion without noise, which decides as well as several because ngspice devices make no noise in a transient. The procedure is `make trim`, described in `doc/trim.md`, and the same search (`trim::search`) trims the comparator in the trim bench and in the model's block runs.

The runs of the procedure on the whole converter are listed in `doc/trim.md`. At tt without mismatch it chose code 16, with a pre-trim offset of +0.625 mV and a step of 6.0 mV between neighbouring codes at the converter input. The comparator's own trim, as the trim bench runs it on 30 mismatch samples at ss_cold, is given in section 5 under trim_offset, and the following plot shows ten of those samples before and after trim.

![offset before and after trim](plots/offset.png)

## 7 Linearity yield

The locked rows dnl and missing_codes are judged on the extracted capacitor ratios without a random term. The trim bench adds two figures for each of its 30 mismatch samples at ss_cold, -40 C and 85 C: the model's DNL with that sample's own trimmed offset on the extracted capacitance matrix (rows sample_dnl and sample_missing_codes), and the DNL with the sample's own MIM draw as well (stretch row sample_yield_mim, the share of samples within 0.5 LSB with no missing code).

The trimmed samples of the whole converter are converted by `make yield` at ss, 1.62 V, -40 C, each trimmed at 1.8 V and 27 C on its own process. The run on commit 788ac9c trimmed and converted 8 of 9 fixed-seed samples, each within 1 LSB on the 16 held inputs, and its generated table is `doc/yield.md`. Sample 5 failed in its trim because one of its 38 decisions stopped early inside ngspice (`doc/trim.md` section 5), so it has no conversion.

The model bench also prints the DNL with a residual offset of 4 mV, the trim row's limit, of either sign: 0.529 LSB at tt, 0.466 at ss_cold, 0.468 at ss_hot, 0.599 at ff_cold and 0.605 at ff_hot, so a part left at the limit of the trim would exceed 0.5 LSB at tt and at the fast corners. No row judges this figure. The trim bench's figures for its 30 samples are in section 5: the worst DNL with each sample's trimmed offset is 0.280 LSB, with no missing code, and all 30 samples stay within 0.5 LSB with their own MIM draw as well, at -40 C and at 85 C. The kit on this machine draws each MIM unit with a relative sigma of 0.166 % (its `sw_mm_cmim` of 4.7e-3 over a 2.68 um unit), not the 1.04 % that the plan's review assumed, so the random term moves the DNL far less than the review expected.

## 8 Power

The power of the analog blocks and the reference at 8 MS/s is given in the following table, from the adc bench (transistors, extracted array) in the CI run of section 5.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Analog supply and reference (uW) | 157.8 | 144.2 | 126.0 | 219.4 | 196.2 |

The power by block at tt is given in the following table. The split between the analog supply and the reference comes from the charge of each source in a single adc run at tt (`signoff sim signoff/sar8.toml adc --corner tt` on the circuits of commit bef29f7, which match those of the CI run). phase_gen is measured on its own supply in the phase bench at tt of the same CI run (106.9 uW, schematic with estimated loads), whose control pattern is the bench's and not a conversion, so it is an estimate of its share. The logic is reported by the stock flow at its typical corner.

| Block | Power at tt (uW) | Source |
|---|---|---|
| Analog supply: phase_gen, comparator, switch gates | 131.1 | adc bench, extracted array |
| of which phase_gen with its gate loads | about 107 | phase bench, schematic |
| Reference: plate drivers and vcm_divider | 26.5 | adc bench, extracted array |
| Control logic, sar8_control at 96 MHz | 687 | stock flow, typical |

## 9 Curves

The curves below are made by `make plots` (`scripts/plots.tcl`, gnuplot driven from Tcl), which names the runs behind each in the generated `doc/plots/README.md`. The DNL, INL and spectrum come from the model at tt with the parameters of the model bench's block runs (the capacitance matrix of the extracted array, other cells from their schematics). The offsets and the decision times come from the comparator's schematic.

![DNL](plots/dnl.png)

![INL](plots/inl.png)

![output spectrum](plots/spectrum.png)

![decision time over the corners](plots/decision.png)

The layout of the split arrays of both sides is drawn by `layout/split_array.tcl` and plotted by Magic (`make layout-plot`).

![split array layout](split_array_layout.png)

## 10 Open items

Every row that is not met stands in `signoff/pending` with its reason and best figure.

The open rows are listed in the following table, each with its best figure and the attempts recorded in `doc/attempts.md`.

| Row | Limit | Best figure | Attempts |
|---|---|---|---|
| fine_node_capacitance | at most 32 fF | 43.4 fF at ss_hot, extracted array | ten drawn attempts (section 5), the shields of section 10 |
| bound_balance | at most 1 fF | 2.67 fF at ss_cold, extracted array | layout attempts of sections 8 and 10 |
| sampler_spread | at most 0.2 ns | 0.255 ns at ss_cold, schematic | four sizing attempts (section 2) |

The same three rows also miss at the crossings outside the locked corners (`doc/crossings.md`). The stretch row sndr_48 misses at ff_hot by 0.30 dB.

At ff_hot the transistor converter reads two of its 16 held inputs one code low, and scratch runs of the adc deck there put the transitions into codes 87, 88 and 89 between 87.25 and 87.75, 88.75 and 89.25, and 89.25 and 89.75 LSB. Between the midpoints of those brackets code 87 is 1.5 LSB wide and code 88 0.5 LSB (0 to 1 LSB within them). When the section switches open in cycle 7, the falling nfet gate lines couple about 0.07 fF more to the N top of each 1-unit section than the rising pfet gate lines, and the held level of those sections moves by 2.7 mV to 4.4 mV (`doc/failures/split-array-gate-feedthrough.md`). The model holds no gate line, and no row measures the transistor DNL at ff_hot. At ff_cold the staircase row holds with code 12 at 0.6 LSB, and the transistor transitions there sit 0.14 to 0.43 LSB above the model's edges.

Two orders of phase_gen are not decided by its interlocks alone. A section bit that leaves the logic more than 68 ps (ff_cold) to 139 ps (ss_cold) ahead of samp, vcm_on, short_on and rep_on in cycle 0 would join its section before the drivers turn off, and the phase bench does not apply that pattern (`doc/failures/phase-control-skew.md`).
