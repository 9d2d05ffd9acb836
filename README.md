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

The following table gives each locked row with its limit and figure. Every
figure comes from `signoff run signoff/sar8.toml` within `make test`, run by
`.ci/run` on a clean clone of commit f29064f with an empty home folder. The
leaf cells are simulated from their schematics with estimated wire loads, and
the split arrays of both sides from their drawn layout, extracted with wiring
capacitance. The benches `adc`, `adc120` and `fine_node` hold the extracted
array, the others hold no array. The run ended SIGNOFF OPEN for sar8, with
every failure listed in `signoff/pending`, and SIGNOFF PASS for the drawn
array.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| codes_typical, worst code error on 16 held inputs | at most 1 LSB | 0 LSB | tt | `adc`, extracted array | met |
| codes_corners, the same at every corner | at most 1 LSB | 1 LSB | ff_cold and ff_hot (0 at tt, ss_cold, ss_hot) | `adc`, extracted array | met |
| power_typical, analog blocks and reference | at most 300 uW | 151.2 uW | tt | `adc`, extracted array | met |
| codes_120mhz, 10 MS/s (stretch) | at most 1 LSB | 0 LSB | tt | `adc120`, extracted array | met |
| comparator_delay, 1 mV of either sign | at most 3 ns | 1.78 ns | ss_cold | `comparator`, schematic | met |
| trim_offset, 30 samples after trim | at most 4 mV | 2.33 mV (-40 C), 1.70 mV (85 C) | ss_cold | `trim`, schematic | met |
| pretrim_offset, 30 samples (printed) | none | 0.86 to 17.2 mV | ss_cold, -40 and 85 C | `trim`, schematic | printed |
| sndr, dnl, missing_codes, sndr_48 | see limits file | none | every corner | model | not built |
| model_agreement | at most 1 LSB | none | every corner | `adc` and model | not built |
| logic_bench, logic_reset | 0 | none | | logic bench | not built |
| flow_violations, flow_setup, flow_hold, logic_power | see limits file | none | | stock flow | not built |

The model rows and the model's agreement are newer than that CI run. They
were run with `signoff sim` on single corners, and `doc/block_runs.md` lists
their figures, the block runs that feed the model and the per-sample DNL of
the trim bench. The model holds sndr (47.9 dB at ff_hot, the lowest), dnl
(0.108 LSB at ff_hot, the highest) and missing_codes (none) at all five
corners, and the stretch row sndr_48 misses at ff_hot. The adc bench agreed
with the model on all 16 held inputs at tt, where alone it was run.

The adc bench also prints how many of the 16 held inputs leave their ideal
code, which no row limits. It reads none at tt, ss_cold and ss_hot, one at
ff_cold and four at ff_hot, all near the middle of a 16-code interval and all
one code low. The cause is unequal coupling from joined sections to the P and N
tops of isolated ones, described in
`doc/failures/split-array-isolated-section-coupling.md`. It is not repaired
yet. The power at the other corners is 139.1 uW at ss_cold, 120.1 uW at ss_hot,
212.0 uW at ff_cold and 190.1 uW at ff_hot, and the 120 MHz run draws
176.9 uW at tt.

The project adds rows of its own for the budgets of the plan, listed in the
following table from the same run. Each row holds at every corner unless a
corner is named.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| comparator_decision, 1 mV of either sign | at most 3 ns | 2.30 ns | ss_hot (0.77 at ff_cold) | `comparator`, schematic | met |
| comparator_wrong_decisions, history cases included | 0 | 0 | every corner | `comparator`, schematic | met |
| fine_node_capacitance, one side | at most 32 fF | 42.9 fF | ss_hot (38.7 at ff_cold) | `fine_node`, extracted array | unmet, best of ten recorded attempts |
| bound_balance, bus Y against half the coarse node | at most 1 fF | 3.85 fF | ff_hot (3.59 at ff_cold) | `fine_node`, extracted array | unmet, best of three recorded attempts |
| sampler_tau, one side with 500 Ohm source | at most 2.5 ns | 0.75 ns | ss_cold | `sampler`, schematic | met |
| sampler_spread, signal-dependent part of tau | at most 0.2 ns | 0.255 ns | ss_cold | `sampler`, schematic | unmet, best of four recorded attempts |
| phase_gen non-overlaps, six gaps | at least 0.1 ns | 0.112 ns worst | ff_cold | `phase`, schematic | met |
| phase_gate_delay, buffer input to last tier-0 edge | at most 0.7 ns | 0.64 ns | ss_cold | `phase`, schematic | met |
| phase_cycle2, two dependent non-overlaps | at most 0.6 ns | 0.55 ns | ss_hot (0.49 at ss_cold) | `phase`, schematic | met |
| phase_equalize, end of the cycle-7 short before the edge | at least 2 ns | 4.81 ns | ss_cold | `phase`, schematic | met |

phase_gen was rebuilt with interlocks after that run
(`doc/failures/phase-control-skew.md`), and the phase bench now holds the bit
that must act first back by the width of the control window. Its rows were
then run with `signoff sim` on the schematic at each corner. The six gaps hold
0.121 ns or more (ff_cold), phase_gate_delay reads 0.60 ns and phase_cycle2
0.48 ns (both at ss_cold), and `doc/attempts.md` section 9 lists every figure.

The drawn array has its own configuration, `signoff/split_array.toml`, which
passed in the same CI run. Its figures are listed in the following table.

| Item | Limit | Figure | Source |
|---|---|---|---|
| Magic and KLayout DRC | no error | no error | drawn array |
| LVS against the split_array schematic | match | 147 devices and 75 ports match | drawn array |
| section_ratio, worst coarse or fine weight against its multiple of the mean unit | at most 0.15 % | 0.078 % tt, 0.066 % ss_cold, 0.093 % ff_hot | `ratio`, extracted array |
| Worst coupling from an isolated top node to a switching line | none | 83.7 aF (tn0 to vcm_g) | `ratio`, extracted array |
| Coarse attenuation of the top node (array alone) | none | 0.571 tt, 0.617 ss_cold, 0.506 ff_hot | `ratio`, extracted array |
| Area of the drawn core | none | 12639 um2 | drawn array |

Both planted faults were caught in the same run. `fault_layout` draws the
lane of tn14 three times as long as that of its mirror image tn6 and moves
section_ratio to 7.56 % at ff_hot. `fault_circuit` drew the pull-down of the phase
generator's en delay at minimum length and moved phase_gap_samp_en to
-0.043 ns at ss_hot. For the interlocked phase_gen it ties the samp_gb sense of
the drivers' enable to drv_en instead, which moves phase_gap_samp_en to between
-0.58 and -1.11 ns at the five corners in `signoff sim` runs on a patched copy. The crossings of the specification's ranges outside the
locked corners were run by `make crossings` and are listed in
`doc/crossings.md`. The review cases of the plan and the first converter, with
the test or run that covers each, are in `doc/design_review.rst`, and the
recorded design attempts in `doc/attempts.md`.

The production trim of the whole converter is `make trim`, described in
`doc/trim.md`. The trimmed yield of fixed-seed mismatch samples at ss_cold
is `make yield`, whose generated table is `doc/yield.md`. Neither is part of
CI.

A row marked unmet or not built stands in `signoff/pending` with its reason,
as do the rows that miss at the crossings, the model, the datasheet and the
two planted faults still to come.

## 3 Layout

The split arrays of both sides are drawn by `layout/split_array.tcl`, a Magic
Tcl script that `make layout` runs in batch into `build/layout/` (never
committed). The 64 cap_mim_m3_1 units of both sides fill an 8 by 8 core inside
a ring of dummies, 12639 um2 in all with the switch rows. Its matching is
listed below.

- Each 4-unit and 2-unit section is common-centroid about the centre of the
  core, and the 1-unit sections sit at the centre, SCA1 west and SCA2 east,
  with the P and N unit of each section in one column.
- P and N units sit in neighbouring sites, so both sides see the same
  gradient, and every active unit is surrounded by units.
- SCA2 is the mirror image of SCA1. The top wiring of each array runs in bands
  of its own under each half, and the two arrays swap halves in one shielded
  crossing at the axis, so SCA1 and SCA2 couple by 1.7 fF in all.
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
f29064f took 26.8 minutes of wall time on this 8-core machine and 197 minutes
of CPU time. The CPU time of each bench, measured by single runs of
`signoff sim` on the same machine with no other load, is listed in the
following table. The adc bench dominates, and the model that the next step
adds to the adc and trim benches has about 3 minutes of the 30-minute
budget left on this machine.

| Bench | Runs in CI | CPU time of one run |
|---|---|---|
| `adc` | 5 corners, 4 ngspice runs of 5 conversions each, then the block runs and the model | 16 to 21 min a corner, and about 0.4 min more for the block runs and the model (21.8 min in all at tt) |
| `model` | 5 corners, block runs with the trim search, then the model | 0.6 to 0.8 min a corner |
| `adc120` | tt | 15 min |
| `trim` | ss_cold, 30 samples at -40 and 85 C | 19 min, and about 29 min with the per-sample DNL (27 to 32 s a run) |
| `phase` | 5 corners, and 5 more for `fault_circuit` | 0.8 min a corner |
| `sampler` | 5 corners | 0.8 min a corner |
| `comparator` | 5 corners | 0.3 min a corner |
| `fine_node` | 5 corners | 4 s a corner |
| `signoff/split_array.toml` | DRC, LVS, extraction, `ratio` at 3 corners, `fault_layout` | 0.4 min in all |

Every adc corner runs its four ngspice processes together, so the whole
configuration waits for the slowest corner. In the CI run each adc corner
took 21 to 22 minutes of wall time among the other jobs.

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
