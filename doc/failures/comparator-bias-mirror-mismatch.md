# Bias mirror mismatch amplified by the near-threshold device

The first temperature-boosted bias copied the reference current into R1 through a 1/0.5 pfet mirror, and M41 near its threshold turned each percent of error on bias_n into about five percent of tail current.
Across the 30 mismatch samples the bias spread from 8.2 uA to 21.4 uA at the trim condition, some decisions did not resolve, and one sample failed its offset search at 85 C.
The mirror devices M39 and M40 are now 8/4, and the same samples spread from 12.2 uA to 14.9 uA with every decision resolved.
