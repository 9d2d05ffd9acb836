# Model fault that stopped the block runs

The first planted fault for the model moved the gate of the sampler's pfet onto `on`, so that the nfet alone passed the input.
At tt the model's SNDR fell to 33.7 dB, but at ss_cold the nfet could not pass the top of the range at all.
The block runs then found no transfer to the plate at 1.2 V and stopped with an error, as they must.
The fault check counts a row whose run ends in an error as not run rather than failed, so the fault was not caught in CI on commit 1d3acd4.

The planted fault now draws the sampler's nfet at L = 3.5 um instead of 0.35 um.
The switch stays conducting over the whole range at every corner, the block runs complete at all five, and the SNDR falls to 40.2 dB at ss_cold.
