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

PERFORMANCE

## 6 Offset trim

The trim runs on the whole converter at 1.8 V and 27 C with both inputs shorted at the 0.6 V common mode through the source impedance. A binary search over the five trim bits sets the code toward half of the MSB decisions high, and the code with the smaller residual of the two on which the search ends is written to the trim pins. Each decision is one conversion without noise, which decides as well as several because ngspice devices make no noise in a transient. The procedure is `make trim`, described in `doc/trim.md`, and the same search (`trim::search`) trims the comparator in the trim bench and in the model's block runs.

The runs of the procedure on the whole converter are listed in `doc/trim.md`. At tt without mismatch it chose code 16, with a pre-trim offset of +0.625 mV and a step of 6.0 mV between neighbouring codes at the converter input. The comparator's own trim, as the trim bench runs it on 30 mismatch samples at ss_cold, is given in section 5 under trim_offset, and the following plot shows ten of those samples before and after trim.

![offset before and after trim](plots/offset.png)

## 7 Linearity yield

The locked rows dnl and missing_codes are judged on the extracted capacitor ratios without a random term. The trim bench adds two figures for each of its 30 mismatch samples at ss_cold, -40 C and 85 C: the model's DNL with that sample's own trimmed offset on the extracted weights (rows sample_dnl and sample_missing_codes), and the DNL with the sample's own MIM draw as well (stretch row sample_yield_mim, the share of samples within 0.5 LSB with no missing code).

The trimmed samples of the whole converter are converted by `make yield` at ss, 1.62 V, -40 C, each trimmed at 1.8 V and 27 C on its own process. The run on commit 788ac9c trimmed and converted 8 of 9 fixed-seed samples, each within 1 LSB on the 16 held inputs, and its generated table is `doc/yield.md`. Sample 5 failed in its trim because one of its 38 decisions stopped early inside ngspice (`doc/trim.md` section 5), so it has no conversion.

The kit on this machine draws each MIM unit with a relative sigma of 0.166 % (its `sw_mm_cmim` of 4.7e-3 over a 2.68 um unit), not the 1.04 % that the plan's review assumed, so the random term moves the DNL far less than the review expected.

## 8 Power

POWER

## 9 Curves

The curves below are made by `make plots` (`scripts/plots.tcl`, gnuplot driven from Tcl), which names the runs behind each in the generated `doc/plots/README.md`. The DNL, INL and spectrum come from the model at tt with the parameters of the model bench's block runs (extracted array, other cells from their schematics). The offsets and the decision times come from the comparator's schematic.

![DNL](plots/dnl.png)

![INL](plots/inl.png)

![output spectrum](plots/spectrum.png)

![decision time over the corners](plots/decision.png)

The layout of the split arrays of both sides is drawn by `layout/split_array.tcl` and plotted by Magic (`make layout-plot`).

![split array layout](split_array_layout.png)

## 10 Open items

Every row that is not met stands in `signoff/pending` with its reason and best figure.

OPEN
