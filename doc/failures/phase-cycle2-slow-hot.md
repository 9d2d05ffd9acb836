# Cycle-2 non-overlaps above 0.6 ns at slow and hot

The phase bench on the schematic reads 0.89 ns for the two dependent non-overlaps of cycle 2 at ss, 1.62 V and 85 C (0.31 ns from vcm to samp and 0.58 ns from samp to en), against the 0.6 ns of the timing budget.
The phase generator holds no resistor or capacitor of the kit, so the locked corner ss_hot gives the same figures as the crossing ss_low_rc_hot where this was seen.
The row phase_cycle2 runs only at ss_cold (0.55 ns), where the samp-to-en gap is 0.29 ns. The gap doubles from -40 C to 85 C at the slow corner.
No change was made here. Either the row also holds ss_hot, where it misses, or the en delay tier must track the samp tier over temperature.
