# split_array: top-plate wiring attenuates the coarse steps to a_c = 0.63

The plan took a_c = 0.91 for the coarse steps, with about 50 fF of fixed capacitance on each side's top node against 512 fF of MIM. On the first extracted array the fine weight was 38.06 fF a unit against a coarse weight of 16.9 fF, and the ratio bench's coarse-phase run, which drives both buses of a side with every section on them, read a whole top node of 1024 fF on the N side against 541 fF of coarse weights, so a_c was 0.529 at tt. Coupling between top lines of one side is inside that node in the coarse phase, so a_c is not 32 fine units over the MIM.
The remaining top node went mostly to top lines of the other side (about 256 fF a side, in lanes where P and N alternated and in the inner columns where P and N units alternate) and to vss (about 138 fF a side, mainly channel shields beside the tracks and trims over the substrate).
The P lanes now lie above the N lanes, the channel shields stop at the array, and the calibration leaves the heaviest section without trim. The ratio bench reads a_c = 0.626 at tt, 0.671 at ss_cold and 0.558 at ff_hot for the array alone (the MIM follows the capacitor corner, the wiring does not), and the fine unit 36.01 fF at tt. The comparator input adds 4.1 fF at tt. Giving every inner column one side raised a_c to 0.680 but moved the coarse weights of the edge rows to 0.173 % at ff_hot, beyond the 0.15 % row, so it was reverted.
Comparator offset and noise therefore reach the input multiplied by about 1.6 in the coarse steps instead of 1.1. No row holds a_c.
