# sar8

sar8 is an 8-bit, 8 MS/s fully differential SAR ADC hard macro in SKY130 for
the I and Q baseband of a low-IF 2.4 GHz receiver. It converts a 2.4 Vpp
differential input against a 1.2 V reference in 12 cycles of a 96 MHz clock,
two of which sample. The DAC is a multi-step capacitor-splitting array: the
two split arrays of each side resolve the four MSBs together, the second array
then takes the other bound of the 16-code interval, and the four LSBs are found
by joining sections of both arrays in parallel, with no bottom-plate switching.
A 5-bit capacitive trim on the comparator cancels its offset in production.

## 1 Block diagram

```
 inp, inn --[sample_switch x64]--+ bottom plates         +----------------------+
 vref -----[plate_driver x64]----+                       | comparator           |
                                                         | vref-biased tail,    |--> decision --> sar8_control
    split_array: SCA1 --X--+--S--+--Y-- SCA2 ------------| 5-bit trim, SR latch |       (SystemVerilog)
                 short and vcm switch on X and Y          +----------------------+            |
                 comparator replica on Y (coarse and bound steps only)              control word|
 vcm_divider (0.5 V from vref)    clk 96 MHz --> phase_gen <--------------------------------------+
                                                 every switch gate, comparator clock
```

## 2 Results

The following table gives each locked row with its limit and its worst figure over the corners and samples. Every figure comes from `signoff run signoff/sar8.toml` within `make test`, run by `.ci/run` on a clean clone of commit 28fc0a4 with an empty home folder on this 8-core machine. The leaf cells are simulated from their schematics with estimated wire loads, the split arrays of both sides from their drawn layout extracted with wiring capacitance, and the control logic through d_cosim. The model rows come from the real-number model, which shares charge on the capacitance matrix of the extracted array and takes its other parameters from block runs at the same corner. The run ended SIGNOFF OPEN for sar8, with every failure listed in `signoff/pending`, and SIGNOFF PASS for the drawn array. The datasheet, `doc/datasheet.md`, gives the figures of every corner.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| codes_typical, worst code error on 16 held inputs | at most 1 LSB | 0 LSB | tt | `adc`, extracted array |
| codes_corners, the same at every corner | at most 1 LSB | 1 LSB | ff_hot (0 at the other corners) | `adc`, extracted array |
| power_typical, analog blocks and reference | at most 300 uW | 157.8 uW | tt | `adc`, extracted array |
| codes_120mhz, 10 MS/s (stretch) | at most 1 LSB | 0 LSB | tt | `adc120`, extracted array |
| comparator_delay, 1 mV of either sign | at most 3 ns | 1.78 ns | ss_cold | `comparator`, schematic |
| trim_offset, 30 samples after trim | at most 4 mV | 2.33 mV (-40 C), 1.70 mV (85 C) | ss_cold | `trim`, schematic |
| pretrim_offset, 30 samples (printed) | none | 0.86 to 17.2 mV | ss_cold, -40 and 85 C | `trim`, schematic |
| sndr, -1 dBFS tone near 3.9 MHz | at least 46 dB | 47.70 dB | ff_hot (48.40 at ss_cold) | model on the extracted capacitance matrix |
| sndr_48 (stretch) | at least 48 dB | 47.70 dB | ff_hot | model, missed at ff_hot only |
| dnl | at most 0.5 LSB | 0.138 LSB | ff_cold | model on the extracted capacitance matrix |
| missing_codes | 0 | 0 | every corner | model on the extracted capacitance matrix |
| model_agreement, model against transistors on the 16 inputs | at most 1 LSB | 1 LSB | ff_hot (0 at the other corners) | `adc` and model |
| logic_bench, failed checks over every code and seeded inputs | 0 | 0 | | `logic`, RTL and model |
| logic_reset, unknown outputs after reset | 0 | 0 | | `logic`, Icarus |
| flow_violations, after detailed routing | 0 | 0 | | stock flow, sky130hd |
| flow_setup, worst over slow and fast corners | at least 0 ns | 0.11 ns | | stock flow |
| flow_hold, worst over slow and fast corners | at least 0 ns | 0.070 ns | | stock flow |
| logic_power at 96 MHz (stretch, printed) | none | 687 uW | typical | stock flow |

The adc bench also prints how many of the 16 held inputs leave their ideal code, which no row limits. It reads none at tt, ss_cold, ss_hot and ff_cold, and two at ff_hot (88 and 136, each one code low), which the model does not reproduce. There the gate lines of the section switches shift the levels held by the N tops of the 1-unit sections by a few mV when the switches open in cycle 7 (`doc/failures/split-array-gate-feedthrough.md`), and the first fine decision goes the wrong way. The power is 144.2 uW at ss_cold, 126.0 uW at ss_hot, 219.4 uW at ff_cold and 196.2 uW at ff_hot.

The project adds rows of its own for the budgets of the plan, listed in the following table from the same run. Each row holds at every corner unless a corner is named.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| comparator_decision, 1 mV of either sign | at most 3 ns | 2.30 ns | ss_hot (0.77 at ff_cold) | `comparator`, schematic | met |
| comparator_wrong_decisions, history cases included | 0 | 0 | every corner | `comparator`, schematic | met |
| staircase_dnl, widths of codes 11 to 14 and 18 to 20 from inputs 0.2 LSB apart | at most 0.5 LSB | 0.40 LSB | ff_cold | `staircase`, extracted array | met |
| staircase_missing_codes, the same codes | 0 | 0 | ff_cold | `staircase`, extracted array | met |
| fine_node_capacitance, one side | at most 32 fF | 43.4 fF | ss_hot (39.2 at ff_cold) | `fine_node`, extracted array | unmet, best of ten recorded attempts; the shields of `doc/attempts.md` section 10 add 0.5 fF |
| bound_balance, bus Y against half the coarse node | at most 1 fF | 2.67 fF | ss_cold (2.41 at ff_cold) | `fine_node`, extracted array | unmet, best of the recorded layout attempts |
| sampler_tau, one side with 500 Ohm source | at most 2.5 ns | 0.75 ns | ss_cold | `sampler`, schematic | met |
| sampler_spread, signal-dependent part of tau | at most 0.2 ns | 0.255 ns | ss_cold | `sampler`, schematic | unmet, best of four recorded attempts |
| phase_gen non-overlaps, six gaps, the control window's width as skew | at least 0.1 ns | 0.121 ns | ff_cold | `phase`, schematic | met |
| phase_gate_delay, buffer input to last tier-0 edge | at most 0.7 ns | 0.60 ns | ss_cold | `phase`, schematic | met |
| phase_cycle2, two dependent non-overlaps | at most 0.6 ns | 0.48 ns | ss_cold (0.47 at ss_hot) | `phase`, schematic | met |
| phase_equalize, end of the cycle-7 short before the edge | at least 2 ns | 4.74 ns | ss_cold | `phase`, schematic | met |
| sample_dnl, model DNL of each trimmed sample | at most 0.5 LSB | 0.280 LSB | ss_cold, -40 C (0.213 at 85 C) | `trim`, model on the extracted matrix | met |
| sample_missing_codes, the same samples | 0 | 0 | ss_cold, -40 and 85 C | `trim`, model on the extracted matrix | met |
| sample_yield_mim, share within 0.5 LSB with each sample's own MIM draw (stretch) | at least 0.87 | 1 (30 of 30) | ss_cold, -40 and 85 C | `trim`, model | met |

The drawn array has its own configuration, `signoff/split_array.toml`, which passed in the same CI run. Its figures are listed in the following table.

| Item | Limit | Figure | Source |
|---|---|---|---|
| Magic and KLayout DRC | no error | no error | drawn array |
| LVS against the split_array schematic | match | match | drawn array |
| section_ratio, worst coarse or fine weight against its multiple of the mean unit | at most 0.15 % | 0.058 % (ff_hot) | `ratio`, extracted array |
| Area of the drawn core | none | 16136 um2 | drawn array |

The four planted faults were caught in the same run. `fault_layout` draws the lane of tn14 three times as long as that of its mirror image tn6 and moves section_ratio to 10.3 %. `fault_circuit` ties the samp_gb sense of the drivers' enable in phase_gen to drv_en, which moves phase_gap_samp_en to between -0.58 and -1.11 ns at the five corners. `fault_circuit_model` draws the sampler's nfet at L = 3.5 um instead of 0.35 um, which moves the model's sndr to 40.1 dB at ss_cold. `fault_logic` changes one entry of the fine selection table of `sar8_control`, which the logic bench catches.

The crossings of the specification's ranges outside the locked corners were run by `make crossings` and are listed in `doc/crossings.md`. The review cases of the plan and the first converter, with the test or run that covers each, are in `doc/design_review.rst`, and the recorded design attempts in `doc/attempts.md`. The production trim of the whole converter is `make trim` (`doc/trim.md`), and the trimmed yield of fixed-seed mismatch samples at ss_cold is `make yield` (`doc/yield.md`). Neither is part of CI.


## 3 Layout

The split arrays of both sides are drawn by `layout/split_array.tcl`, a Magic
Tcl script that `make layout` runs in batch into `build/layout/` (never
committed). The 64 cap_mim_m3_1 units of both sides fill an 8 by 8 core inside
a ring of dummies, 16136 um2 in all with the switch rows. Its matching is
listed below.

- Each 4-unit and 2-unit section is common-centroid about the centre of the
  core, and the 1-unit sections sit at the centre, SCA1 west and SCA2 east,
  with the P and N unit of each section in one column.
- P and N units sit in neighbouring sites, so both sides see the same
  gradient, and every active unit is surrounded by units.
- SCA2 is the mirror image of SCA1. The top wiring of each array runs in bands
  of its own under each half, and the two arrays swap halves in one shielded
  crossing at the axis, so SCA1 and SCA2 couple by 0.4 fF in all.
- vss lines separate the top wiring of different sections: every channel
  track, the lanes of each section (P and N side by side), the trim rows, the
  crossing lines and the drops of neighbouring switch columns. No two
  sections couple by more than 0.87 fF at tt, which costs a coarse
  attenuation of 0.418 against 0.571 without the shields (`doc/attempts.md`,
  section 10).
- The section switches, switch S, the X/Y short, the `vcm` switches and the
  replica sit in rows along the lower edge, facing the top plates.
- Each section's top wiring is levelled by a lane length from a trim table that
  `layout/calibrate_lanes.tcl` writes from extracted weights
  (`make layout-calibrate`, outside CI).
- The unit's side is one parameter of the script.

![split array layout](doc/split_array_layout.png)

The picture is Magic's own plot of the generated layout, made by
`layout/plot.tcl` (`make layout-plot`).

## 4 Use

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim,
xschem, Icarus Verilog, Magic, Netgen, KLayout, tclsh with tcllib, and
`signoff`, the project's sign-off command. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics, draws the array, compiles the logic and converts the 16 held inputs at the typical corner on the extracted array, then prints input, ideal code and code. |
| `make test` | Builds from source, runs the project's own tests, runs `signoff run` on both configurations in `signoff/` side by side, and prints `signoff/pending`. |
| `make crossings` | Runs the block benches at the crossings outside the locked corners and writes `doc/crossings.md`, in about 15 minutes on two cores. Not part of CI. |
| `make trim CORNER=tt SAMPLE=0` | Trims the whole converter at 1.8 V and 27 C on the corner's process and passives, with mismatch sample SAMPLE (0 for none), and writes the code and the pre-trim offset to `build/trim/`, in 7 to 11 CPU minutes. Not part of CI. |
| `make yield` | Trims 9 fixed-seed mismatch samples and converts the 16 held inputs of each at ss_cold, three samples side by side, and writes `doc/yield.md`, in about 90 minutes. Not part of CI. |
| `make plots` | Runs the model bench at tt, the comparator bench at the five corners and 10 trim samples at ss_cold and -40 C, then draws the datasheet plots and their captions into `doc/plots/` with gnuplot, which it installs from Debian's packages where it is missing. It takes about 4 minutes of wall time and 6.5 CPU minutes. Not part of CI. |
| `make layout-plot`, `make layout-calibrate` | Draw the layout picture, and rewrite the lane trim table from extracted weights. Not part of CI. |

`.ci/run` installs the Debian packages it uses (make, tcl, tcllib), checks
that the other tools are present, and calls `make test`. The CI run of commit
28fc0a4 took 56.5 minutes of wall time on this 8-core machine, against 31.5
minutes for commit 7edad80 and the 30 minutes that the plan budgets. The
staircase bench adds seven ngspice runs at ff_cold, and they were the last
runs of the configuration to end, about ten minutes after the adc runs. The
CPU time of each bench is listed in the following table, from single runs of
`signoff sim` on the same machine during this work, some of them beside other
runs. The adc and staircase benches dominate. With the interlocked phase_gen a
conversion takes about 1.5 times the CPU time it took with the delay-chain
phase_gen (28.6 against 18.9 CPU minutes at tt), and the cause has not been
found, so CI misses its budget until the converter runs are made cheaper.

| Bench | Runs in CI | CPU time of one run |
|---|---|---|
| `adc` | 5 corners, 2 ngspice runs of 8 held inputs each after a discarded conversion, then the block runs and the model | 28.6 min at tt with the interlocked phase_gen; 16.6 min at ss_cold and 24.4 min at ff_hot with the earlier phase_gen |
| `adc120` | tt | not run alone since the interlocked phase_gen (15 min before) |
| `model` | 5 corners, block runs with the trim search and the capacitance matrix, then the model | 1.3 min at tt (75 s, on commit aace373) |
| `staircase` | ff_cold, 7 ngspice runs of 8 or 7 held inputs each after a discarded conversion | about 75 min in all, 10 to 11 min a run beside other runs on commit 039b271; 15 to 16 min a run in the CI of 28fc0a4 |
| `trim` | ss_cold, 30 samples at -40 and 85 C, each with the per-sample DNL | about 25 min (100 s for 4 runs) |
| `phase` | 5 corners, and 5 more for `fault_circuit` | 1.9 min at tt |
| `sampler` | 5 corners | 0.8 min a corner (single unloaded run, measured for the CI of f29064f) |
| `comparator` | 5 corners | 0.3 min a corner (single unloaded run, measured for the CI of f29064f) |
| `fine_node` | 5 corners | 4 s a corner (single unloaded run, measured for the CI of f29064f) |
| `logic`, `flow` | once each | about 3 min for the flow |
| `signoff/split_array.toml` | DRC, LVS, extraction, `ratio` at 3 corners, `fault_layout` | 0.4 min in all (single unloaded run, measured for the CI of f29064f) |

Every adc corner runs its two ngspice processes together, and the faults run
after the rows, so the configuration waits for the slowest adc corner and then
for the faults.

## 5 Pins

The pins of the macro are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | Differential input, each 0 to 1.2 V around a 0.6 V common mode |
| `vref` | in | 1.2 V reference, full scale is plus and minus `vref` |
| `clk` | in | 96 MHz clock, every control change at its rising edge |
| `rst_n` | in | Asynchronous reset, active low |
| `trim4` .. `trim0` | in | Comparator offset trim, offset binary, code 16 gives zero trim |
| `code[7:0]` | out | Output code, offset binary, 128 at zero input |
| `valid` | out | High for one cycle when a new code is present |
| `vdda`, `vss` | supply | Analog supply, 1.62 to 1.98 V. The SPICE level names it `vdda` because ngspice loses a node named like a deck parameter on long instance lines |
| logic supply | supply | `sar8_control` and the buffers into `phase_gen` run on their own supply at the same voltage |

## 6 Operation

A conversion takes 12 cycles. In cycles 0 and 1 the bottom plates track the
input while the top plates sit at `vcm` = 0.5 V. At the rising edge of cycle 2
the `vcm` switch and the X/Y short open, which is the sampling instant, and the
drivers then set each array's 8-unit half to `vref`. Cycles 3 to 5 move the
4, 2 and 1 unit sections of both arrays by the capacitor-splitting rule. In
cycle 6 switch S opens and SCA2 alone moves its spare unit by b4, so SCA1 holds
level A and SCA2 level B, 16 codes apart. In cycle 7 every section leaves its
bus, S closes and the buses are shorted while the clock is high. In cycles 8 to
11 sections of both arrays join the comparator node in groups of 2, 2, 4 and 8
units, chosen so that the joined charge sits at the bisection threshold between
A and B. The comparator decides in the low half of cycles 2 to 5 and 8 to 11.
The comparator replica on Y is a copy of the comparator's input pair held in
its reset state, so that SCA2 carries the same share of the top-plate
parasitics in the bound step as in the coarse steps, and it leaves the bus in
cycle 7. The decision enters one flip-flop, whose output is both the code bit
and the select of the next control word. `valid` rises one cycle after the cycle 0
that registers b8.

## 7 Files

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | `sar8_analog`, the SPICE level above the leaf cells |
| `rtl/` | `sar8_control` and its d_cosim wrapper |
| `benches/` | ngspice decks and Tcl command benches |
| `layout/` | Magic Tcl scripts of the drawn split array, its lane calibration and its picture |
| `scripts/` | Measurement code, block runs of the model, the fine-phase table search, the crossing table and the datasheet plots |
| `signoff/` | Configuration, locked limits and the pending list |
| `tests/` | Tests of the measurement code and the logic |
| `doc/` | Plan review, recorded design attempts, crossing table, converter trim and its yield table, design-failure notes, the layout picture and the datasheet plots (`doc/plots/`, generated) |
