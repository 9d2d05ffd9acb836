# Bias current read from a metastable latch

The trim bench reads the comparator's supply current at the first point of each transient, where the comparator is in reset and only its bias should flow.
With shorted inputs and zero trim the operating point left the output latch balanced at mid-supply, and its cross-coupled inverters added about 11 uA, so the reading at ss_cold showed the bias falling from 18.5 uA to 10.3 uA when it rises with cold.
A `.nodeset` on `out` now starts the latch in a stable state. The reading then follows the reference device (7.6 uA at 1.8 V and 27 C, 9.7 uA at 1.62 V and -40 C), and the measured offsets did not move at the 0.06 mV resolution of the check.
