# Production offset trim

## 1 Procedure

The comparator offset of the whole converter is trimmed in production by the five trim pins, `trim4` to `trim0`, in offset binary with code 16 at zero trim. The procedure runs on the converter as it converts, with both inputs shorted at the 0.6 V common mode through the 500 Ohm source impedance of each side, and it looks at the MSB decision (b1) alone. It is written in Tcl (`trim_converter::run` in `scripts/trim_converter.tcl`) and runs on transistors with the extracted split arrays and the control logic through d_cosim, as the adc bench does.

A successive approximation sets the code toward half of the MSB decisions high. It starts at code 0 and tries the weights 16, 8, 4, 2 and 1 in turn, and it takes a weight back where the decision at the trial code is high, since a higher code makes more decisions high. It ends on two neighbouring codes whose decisions differ. The input-referred offset, the differential input at which the MSB decision flips, is then found by bisection at both codes and at code 16, and the code with the smaller offset is written out with the offset at code 16, the pre-trim offset.

The parameters of the procedure are listed in the following table.

| Item | Value |
|---|---|
| Trim condition | 1.8 V, 27 C, on the process and passives of the part |
| Inputs | both at 0.6 V through 500 Ohm, the differential added symmetrically |
| Decision | b1 of a conversion started by a reset, read 0.2 ns before the clock edge that registers it |
| Decisions | 5 for the code, 11 for each of the three offsets, 38 in all |
| Offset bisection | over plus and minus 64 mV, both ends checked first, 9 halvings to a 0.25 mV bracket |
| Simulated time | three clock cycles a decision, 1.2 us in all |

## 2 Decisions and noise

Each decision is one conversion, and no noise is added. ngspice devices are silent in transient, so a code decides the same way in every conversion, and one conversion a code decides as well as several. The two codes on which the search ends are the nearest on either side of 50 % ones, and the one with the smaller offset is the one that a count of decisions with noise would place nearer 50 %. A reset before each decision restarts the conversion, so that cycles 0 and 1 sample for two whole cycles as in normal operation and the transient of a decision holds only the three cycles up to b1.

The logic runs in one Icarus process for the whole search, because d_cosim cannot start its design a second time in one ngspice session (`doc/failures/trim-cosim-restart.md`). The transient is therefore paused before each read, the trim pins and the input are set, and it is resumed.

## 3 Shared search

The search itself is the procedure `trim::search` in `scripts/trim_search.tcl`, which writes the successive approximation and the offset bisections as ngspice control lines around a decision that each deck supplies. The trim bench (`benches/trim.tcl`, the comparator with its fine-phase surroundings, 30 samples in CI) and the block runs of the model call it through `trim::run` with a transient of the comparator alone for each decision, and the converter trim calls it with the paused converter transient. The tests run it on behavioural stand-ins whose offset and trim step are known (`tests/test_trim.tcl`, `tests/test_trim_converter.tcl`), with answers inside the trim range, at both of its ends and with a trim that acts the other way.

## 4 Use

`make trim CORNER=tt SAMPLE=0` runs the procedure on the process, passives and mismatch sample given, and writes `build/trim/trim_CORNER_SAMPLE.txt`. Sample 0 has no mismatch, and sample N is the mismatch draw that signoff gives sample N of a row with samples. The figures of the file are listed in the following table.

| Figure | Meaning |
|---|---|
| `trim_code` | code written to the trim pins |
| `pretrim_offset_signed_mv`, `pretrim_offset_mv` | offset at code 16, signed and magnitude |
| `offset_signed_mv`, `offset_mv` | offset left at the chosen code |
| `strength_mv` | offset change between the two codes on which the search ended |
| `decisions`, `unresolved_decisions` | decisions simulated, and those read less than a quarter of the supply from mid-rail |
| `cpu_s` | CPU time of the ngspice run |

## 5 Results

The runs of the procedure are listed in the following table. Each ran on transistors with the extracted split arrays, from the working tree on top of commit e1eab4b, whose trim procedure is the one committed in 788ac9c, one ngspice at a time.

| Run | Corner process | Sample | Code | Pre-trim offset | Offset left | Step between the two codes | CPU time |
|---|---|---|---|---|---|---|---|
| `make trim CORNER=tt SAMPLE=0` | tt | none | 16 | +0.625 mV | +0.625 mV | 6.0 mV (16 to 17) | 627 s |
| `make yield YIELD_SAMPLE=1 YIELD_INPUTS=0,255` | ss, passives high | 1 | 16 | -0.125 mV | -0.125 mV | 2.5 mV (15 to 16) | 587 s and 541 s |

The step is referred to the converter input. The comparator alone steps 3.1 mV at tt from code 16 (trim bench, tt, no mismatch), and the top node passes about half of the input to the comparator in the coarse steps, which accounts for the factor of two. The trimmed yield at ss_cold is in `doc/yield.md`.

Sample 5 of the yield run failed in its trim with "1 transients stopped early". `make trim CORNER=ss_cold SAMPLE=5` on commit 1e992cd (the logic's delay still typed in as 1.8 ns) failed the same way after 617 CPU seconds. A copy of its deck that echoes each decision showed that the 25th of the 38 decisions found no `time` vector after `resume`, and that ngspice then started the transient again from zero for the remaining decisions. The cause inside ngspice's stop and resume was not found, and the procedure counts such a decision as incomplete and stops rather than read it.
