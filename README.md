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
figure comes from the schematics with estimated wire loads, simulated by
`signoff run signoff/sar8.toml` within `make test` on a clean clone of commit
800d9a3, as CI runs it. No block is drawn yet, so the rows that name extracted
arrays hold on the schematic only.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| codes_typical, worst code error on 16 held inputs | at most 1 LSB | 0 LSB | tt | `adc`, schematic | met |
| codes_corners, the same at every corner | at most 1 LSB | 0 LSB | tt, ss_cold, ff_hot | `adc`, schematic | met |
| power_typical, analog blocks and reference | at most 300 uW | 123.3 uW | tt | `adc`, schematic | met |
| codes_120mhz, 10 MS/s (stretch) | at most 1 LSB | 0 LSB | tt | `adc120`, schematic | met |
| comparator_delay, 1 mV of either sign | at most 3 ns | 1.43 ns | ss_cold | `comparator`, schematic | met |
| trim_offset, 30 samples after trim | at most 4 mV | 2.30 mV | ss_cold, -40 and 85 C | `trim`, schematic | met |
| pretrim_offset, 30 samples (printed) | none | 0.05 to 20.1 mV | ss_cold, -40 and 85 C | `trim`, schematic | printed |
| sndr, dnl, missing_codes, sndr_48 | see limits file | none | every corner | model | not built |
| model_agreement | at most 1 LSB | none | every corner | `adc` and model | not built |
| logic_bench, logic_reset | 0 | none | | logic bench | not built |
| flow_violations, flow_setup, flow_hold, logic_power | see limits file | none | | stock flow | not built |

The project adds rows of its own for the budgets of the plan, listed in the
following table.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| fine_node_capacitance, one side | at most 32 fF | 31.5 fF | ss_cold (30.5 tt) | `fine_node`, schematic | met |
| sampler_tau, one side with 500 Ohm source | at most 2.5 ns | 0.75 ns | ss_cold | `sampler`, schematic | met |
| sampler_spread, signal-dependent part of tau | at most 0.2 ns | 0.255 ns | ss_cold | `sampler`, schematic | unmet, best of four recorded attempts |
| phase_gen non-overlaps, six gaps | at least 0.1 ns | 0.155 ns worst | ff_hot | `phase`, schematic | met |
| phase_gate_delay, buffer input to last tier-0 edge | at most 0.7 ns | 0.66 ns | ss_cold | `phase`, schematic | met |
| phase_cycle2, two dependent non-overlaps | at most 0.6 ns | 0.55 ns | ss_cold | `phase`, schematic | met |
| phase_equalize, end of the cycle-7 short before the edge | at least 2 ns | 4.81 ns | ss_cold | `phase`, schematic | met |

The power at the other corners, from the same runs, is 114.8 uW at ss_cold
and 156.2 uW at ff_hot, and the 120 MHz run draws 144.1 uW at tt. The lowest
top-plate voltage of any section over the 17 conversions is -0.23 V at ss_cold
(case R9 of `doc/design_review.rst`).

A row marked unmet or not built stands in `signoff/pending` with its reason,
as do the drawn split array, the model, the trim make target, the datasheet and
the four planted faults.

## 3 Use

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim,
xschem, Icarus Verilog, tclsh with tcllib, and `signoff`, the project's
sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics, compiles the logic and converts the 16 held inputs at the typical corner, then prints input, ideal code and code. |
| `make test` | Builds from source, runs the project's own tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |

`.ci/run` installs the Debian packages it uses (make, tcl, tcllib), checks
that the other tools are present, and calls `make test`. The `adc` bench, 17
conversions of about 2.2 us, takes about 8.5 minutes a corner on one core, and
a whole CI run took 10.3 minutes on 8 cores.

## 4 Pins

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

## 5 Operation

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

## 6 Files

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | `sar8_analog`, the SPICE level above the leaf cells |
| `rtl/` | `sar8_control` and its d_cosim wrapper |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | Measurement code and the fine-phase table search |
| `signoff/` | Configuration, locked limits and the pending list |
| `tests/` | Tests of the measurement code and the logic |
| `doc/` | Plan review and design-failure notes |
