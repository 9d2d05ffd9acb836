# split_array: section pfets too small for a full-scale bus

Halving the section-switch pfets to 0.42 um a unit brought the fine node below its 32 fF limit. The short conversion at ss_cold then settled only to 13.6 mV in cycle 2 for a full-scale input.
With the P bus near 1.0 V the section nfets are off, so the redistribution current flows through the pfets alone.
The pfets went back to 0.84 um a unit, folded with nf 2 so that the bus sees half the drain junction. With S at its minimum the cycle-2 error then fell to 0.54 mV, and the error that remains with the final S comes from the comparator kickback returning through S.
