# Cycle-2 non-overlaps above 0.6 ns at slow and hot

The phase bench on the schematic read 0.89 ns for the two dependent non-overlaps of cycle 2 at ss, 1.62 V and 85 C (0.31 ns from vcm to samp and 0.58 ns from samp to en), against the 0.6 ns of the timing budget. The row phase_cycle2 then ran only at ss_cold, where it read 0.55 ns.

The en delay was one pull-down of L 1.7 um (M54) into the 12 um of gate of M55 and M56. The drain current of a long nfet falls by 37 % from -40 C to 85 C at ss, against 16 % for a minimum nfet, so that tier grew from 0.53 ns to 0.88 ns while the samp and vcm chains, built of short gates, stayed within 0.04 ns. Its slow edge also kept the en inverter itself near 0.5 ns at ss.

M54 now drives one small gate, and a second gate sharpens its edge. A W 2 um pull-up of minimum length into a pfet load of 22/0.5 then sets the rest of the delay, since a short pfet is no slower at 85 C than at -40 C. A NAND of drv_en and that late edge drives the en inverter, so the drivers still go off at once. The row runs at ss_cold and ss_hot and reads 0.49 ns and 0.55 ns, and every gap row holds 0.11 ns or more at all five corners.
