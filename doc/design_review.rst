=====================
sar8 plan review
=====================

1 Scope
=======

The plan of sar8 was reviewed by reading and hand calculation before any
circuit existed. The cases of the first review (R1 to R15) and of a second
reading of the plan (S1 to S3) are kept below with the fix taken and the test
or run that covers each. The first converter (schematics with wire loads at
three corners) was then reviewed on its netlists, benches and one typical run
(V1 to V7), and so were the plans for corners, layout, model and logic (W1 to
W5). X1 was found later on the converter itself. A run marked *later* does
not exist yet and stands in ``signoff/pending``.

2 Findings
==========

The following table lists each failing case with its severity and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first fine step joins only two units to the comparator, so offset,
       noise and the cycle-7 kT/C are multiplied by 1/a_5. With 8 fF units and
       110 fF of fixed capacitance a 0.75 mV residual offset gives 0.7 LSB DNL.
     - serious
     - 16 fF units, replica leaves the fine node after the bound step, fine
       node fixed capacitance budget 32 fF, every term referred through a_k.
     - Row fine_node_capacitance on the ``fine_node`` bench, 31.5 fF at
       ss_cold (now); ``adc`` inputs either side of b5 thresholds (now);
       model rows dnl, missing_codes and sndr, and the DNL with the offset
       at +4 and -4 mV printed by the ``model`` bench (now).
   * - R2
     - A capacitive trim is worth (I/gm)(dC/C) at the input. With a switch tail
       the overdrive halves from 1.8 V, 27 C to 1.62 V, -40 C, so a 10 mV
       sample trimmed to zero reads 5 mV.
     - serious
     - vcm lowered to 0.5 V, clocked current tail biased from vref, no
       self-biased block.
     - ``trim`` bench rows trim_offset (2.30 mV worst over 30 samples) and
       pretrim_offset, trim strength printed at both conditions (now). The
       vref-biased tail alone lost 17 % of trim strength at 1.62 V, -40 C, so
       a near-threshold stage now raises the tail current at cold.
   * - R3
     - The sampler was sized for settling only. Its signal-dependent time
       constant gives 42 dB at ss, 1.62 V, -40 C for a 3.9 MHz tone.
     - serious
     - Signal-dependent part of tau at most 0.2 ns at the weakest input.
     - Row sampler_spread on the ``sampler`` bench, unmet at 0.255 ns and
       listed (now); model row sndr with the lag against input voltage from
       the sampler block run (now).
   * - R4
     - Below mid-scale the fine interval ends at the b7 threshold, so a 4-unit
       section error e appears as 64 e LSB at codes 127 and 128.
     - serious
     - Extracted section ratios within 0.15 %, top wiring scaled with weight.
     - split_array configuration ratio row and model dnl row (now).
   * - R5
     - The first noise table left out fine-phase kT/C and referred comparator
       noise wrongly, giving 46.3 dB at typical and 45.4 dB at ff_hot.
     - serious
     - Noise budget with every term referred through a_k.
     - Model row sndr at every corner, with the comparator noise estimated
       from ``.noise`` (now).
   * - R6
     - Read literally, S reopened in cycle 7 and left SCA2 off the comparator
       in the fine phase.
     - minor
     - S stays closed from cycle 7 to the next cycle 6.
     - Control word check of ``tests/tb_control.sv`` in every cycle (now).
   * - R7
     - The X/Y short was not said to open at the sampling instant, which would
       short out b1.
     - minor
     - The short opens with the vcm switch in cycle 2.
     - ``tests/tb_control.sv`` (now).
   * - R8
     - Y lacked copies of the short and vcm switches, and a static dummy would
       match the comparator's evaluating capacitance, putting the fine range
       30 % off.
     - minor
     - Both switches mirrored on Y, clocked replica held in reset during the
       bound step.
     - ``adc`` inputs either side of coarse boundaries and the model's dnl
       row, which holds bus Y and the replica from block runs (now).
   * - R9
     - Sampling switches closing before the sections reconnect drive a section
       with its bottom plate at vref to about -0.6 V.
     - minor
     - Drivers off, then sections, S, short and vcm switch on, then sampling
       switches on, ordered by the interlocks of ``phase_gen``.
     - ``tests/tb_control.sv`` order check and the ``adc`` bench's lowest
       top-plate voltage (now).
   * - R10
     - An ungated comparator clock evaluates in cycle 7 as the short opens.
     - minor
     - Comparator clock only in cycles 2 to 5 and 8 to 11.
     - ``tests/tb_control.sv`` (now).
   * - R11
     - A 2.000 us run ends before the 16th code is registered.
     - minor
     - Reset and 17 conversions, codes taken on valid, the first discarded.
     - ``adc`` bench and ``scripts/adc_measure.tcl`` (now).
   * - R12
     - d_cosim registers have no delay, and a flow that sees ``decision`` as a
       full-cycle input passes falsely.
     - minor
     - d_cosim delay at the slow register's clock-to-output and mux, flow input
       arriving 9 ns after the edge.
     - ``adc`` at ss_cold with the control window's maximum as the d_cosim
       delay, and flow_setup with decision arriving 9 ns after the edge (now).
   * - R13
     - A trim step and range fixed at one corner cannot both hold across
       process.
     - minor
     - Range given at the slow corner and step at the fast one.
     - ``trim`` bench strength figures and ``make trim`` (``doc/trim.md``),
       run at tt and at ss on yield samples (now). Not run at a fast corner.
   * - R14
     - A 1.85 um MIM unit is below the generator's minimum, and 1-unit sections
       cannot be common-centroid.
     - minor
     - 16 fF units of 2.68 um, 1-unit sections at the array's centre.
     - split_array DRC and LVS in ``signoff/split_array.toml`` (now).
   * - R15
     - The 1.2 ns control line left 0.45 ns for the phase generator.
     - minor
     - 1.7 ns budget with two non-overlaps.
     - Rows of the ``phase`` bench on gaps and delays, and ``adc`` at
       ss_cold (now).
   * - S1
     - A decision that flips at the register edge is captured as 1 by the code
       register and as 0 by the DAC registers, giving code 255 for 128.
     - serious
     - ``decision`` is captured in one flip-flop. Its output is the code bit
       and selects between two registered control words.
     - ``tests/test_decision_capture.tcl`` checks after synthesis that
       ``decision`` feeds one flip-flop only, and ``tests/tb_control.sv``
       checks the control word (now). No bench forces a metastable decision.
   * - S2
     - The DNL row runs without mismatch, while a part may keep 4 mV after
       trim, which gives about 0.67 LSB.
     - serious
     - The gated DNL must use the worst post-trim offset from the trim bench
       and capacitor mismatch.
     - Rows sample_dnl and sample_missing_codes of the ``trim`` bench, each
       sample's model DNL at its own trimmed offset, and the stretch row
       sample_yield_mim with its own MIM draw (now). The model bench also
       prints the DNL with 4 mV of either sign, 0.41 to 0.52 LSB over the
       corners, which no row judges.
   * - S3
     - No row bounds the control logic's clock-to-output, on which DAC settling
       depends. An extra 1 ns of routed clock tree breaks b1 at ss_cold.
     - serious
     - Constrain clock-to-output in the flow and use the routed delay in the
       d_cosim bench.
     - The control window of ``benches/control_window.inc``, held by the
       stock flow under flow_setup and flow_hold and taken by the adc decks
       (now).
   * - V1
     - At ss, 1.62 V, 85 C the tail bias falls to about 0.6 of typical and the
       comparator decides 1 mV in 2.95 ns, at the edge of the 3 ns budget. No
       corner held that condition.
     - serious
     - Corner ss_hot in the lock. A second tail bias branch from vref
       through a poly resistor adds a current nearly flat in temperature, so
       the tail keeps about 0.7 of its 27 C current at 85 C.
     - Rows comparator_decision and comparator_wrong_decisions of the
       ``comparator`` bench at every corner, codes_corners at ss_hot (now).
   * - V2
     - At ff, 1.98 V, -40 C the samp-to-en and en-to-sec gaps are 0.109 ns
       and 0.112 ns, and no corner held that condition.
     - minor
     - Corner ff_cold in the lock.
     - The ``phase`` gap rows and codes_corners at ff_cold (now).
   * - V3
     - The replica on Y is held in reset, which balances the bound step only
       if Y's fixed capacitance is half the coarse-phase top parasitics within
       1 fF. No bench printed either figure.
     - serious
     - The ``fine_node`` bench prints the fixed capacitance of X and Y in the
       bound step and of the coarse-phase node.
     - Row bound_balance at every corner, on the extracted array (now). The
       first drawn array read 80 fF through coupling between the wiring of
       SCA1 and SCA2. The array redrawn as mirrored halves reads 3.6 to
       3.9 fF and stands in ``signoff/pending``.
   * - V4
     - The fine node used 31.5 of its 32 fF before any wiring was drawn.
     - minor
     - Switch row along the array's edge and buses on the shortest path,
       fine_node row judged on the extracted array, attempts recorded.
     - Row fine_node_capacitance on the extracted array (now). It reads
       38.7 to 42.9 fF over the five corners after ten drawn attempts and
       stands in ``signoff/pending``.
   * - V5
     - The gated DNL ran without the trimmed offset of each mismatch sample.
     - serious
     - The trim bench runs the model's code-edge search for each trimmed
       sample on the extracted capacitances.
     - Rows sample_dnl and sample_missing_codes of the ``trim`` bench (now).
   * - V6
     - The held inputs sit at code centres, which hides up to half an LSB of
       transfer error.
     - minor
     - None for the row. The adc bench prints how many inputs are off their
       code at every corner.
     - codes_off of the ``adc`` bench and the model's code edges (now).
   * - V7
     - At ff, 1.98 V, -40 C nine of 128 decisions inside the converter went
       against settled inputs of 2.3 to 4.0 mV, in a pattern like a memory of
       the last decision. The comparator bench passed because its input
       alternated in sign.
     - serious
     - Two causes. The adc bench's 100 ps step exceeded twice the latch time
       constant (about 28 ps), so the bench now holds its step to 40 ps. The
       tail's kick on the floating fine node was integrated, so the
       first-stage reset now ends about 0.3 ns after the tail turns on.
     - History cases of the ``comparator`` bench under comparator_wrong_decisions
       at every corner, codes_off and codes_corners at ff_cold (now).
   * - W1
     - The kit's MIM mismatch (1.04 % for one 16 fF unit) gives about 0.33 LSB
       sigma of DNL at mid-scale, five times the plan's figure.
     - serious
     - The locked dnl row is judged on extracted ratios, the DNL yield with the
       random term is printed apart, and the unit's size is one parameter of
       the layout script.
     - ``layout/split_array.tcl`` unit parameter and the trim bench's
       per-sample DNL with its own MIM draw under the stretch row
       sample_yield_mim (now). The kit on this machine sets sw_mm_cmim to
       4.7e-3, which gives 0.166 % for one unit rather than 1.04 %.
   * - W2
     - A ratio row on the coarse weight alone misses a top route that moves
       the fine weight by 4 %.
     - serious
     - Both weights of every section against their multiples of the mean
       unit, within 0.15 %.
     - Row section_ratio of ``signoff/split_array.toml`` and its planted fault
       fault_layout (now).
   * - W3
     - No run covered the crossings of the specification's ranges outside the
       locked corners, where V1, V2 and V7 were found.
     - serious
     - The comparator, phase, sampler, fine_node and trim benches run at
       seven crossings by ``make crossings``.
     - Generated table ``doc/crossings.md`` (now), each miss mended or listed
       in ``signoff/pending``.
   * - W4
     - Five corners, the extracted array, the model and four faults overrun
       CI's 30 minutes.
     - serious
     - The adc bench runs its 16 inputs in two parallel runs of eight, so
       that the discarded first conversion is paid twice a corner, the two
       configurations run side by side, and the four faults aim at the
       phase, model, logic and ratio benches.
     - CI wall time and each bench's CPU time in the README (now).
   * - W5
     - The d_cosim delay would have been a constant typed by hand, and skew
       between control outputs was unchecked.
     - serious
     - A clock-to-output window set once and read by the flow and the decks.
       phase_gen orders its dependent switches by interlocks on the gates of
       their leaders, so the window's width no longer eats its non-overlaps.
     - flow_setup and flow_hold of the ``flow`` bench, and the six phase gap
       rows with the window's width applied as adverse skew (now).
   * - X1
     - Centred inputs and a coupling-blind model hid a 0.2 LSB wide code 12
       at ff_cold.
     - serious
     - vss lines between sections' top wiring, model on the extracted
       capacitance matrix.
     - staircase_dnl at ff_cold, model dnl and sndr (now).
