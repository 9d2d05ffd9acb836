# Fine node above 32 fF at slow and hot

The fine_node bench on the schematic reads 32.41 fF at ss_hot (ss, 1.62 V, 85 C) against 31.46 fF at ss_cold and a limit of 32 fF, so fine_node_capacitance misses at the corner that the lock added for the comparator's speed.
The bench itself is unchanged by the bound-step copies (30.51 fF at tt before and after), and holding the node through 10 MOhm instead of 1 GOhm gives 32.44 fF, so the figure is not a bias artefact.
Removing one device group at a time from a scratch copy of the deck shows where the 0.95 fF between -40 C and 85 C comes from: the section switches give 12.9 fF at ss_cold and 13.7 fF at ss_hot, the comparator pair 5.2 fF and 5.0 fF, the vcm switches and the P-N short 2.2 fF and 2.3 fF, so the switch junctions and overlaps carry the rise.
No change was made here, because the split array is being drawn and its extracted bus wiring replaces the 8 fF of estimated wire load that the schematic holds. The row stays pending until the extracted array is measured at ss_hot.
