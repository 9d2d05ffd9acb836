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

The figures below come from `signoff sim` and `signoff run` on the
schematics with estimated wire loads. No block is drawn yet, so no figure comes
from an extracted layout, and the rows that name extracted arrays hold on the
schematic only. The table is filled from the runs named in its last column.

RESULTS_TABLE

A row marked unmet stands in `signoff/pending` with its reason. The rows of
the model, the logic's bench and flow, and the drawn array are not built yet.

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
that the other tools are present, and calls `make test`.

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
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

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
The decision enters one flip-flop, whose output is both the code bit and the
select of the next control word. `valid` rises one cycle after the cycle 0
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
