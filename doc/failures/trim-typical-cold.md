# Trim residual above 4 mV at the typical corner and -40 C

A run of the trim bench with its 30 mismatch samples at the typical corner, 1.8 V, reads 4.016 mV after trim for sample 17 at -40 C against the 4 mV limit, with the samples' trim strength changing by -84 % to +23 % between the trim condition and -40 C. All samples hold at 85 C (2.02 mV worst).
The trim_offset row runs at ss_cold only, so CI does not see this condition. Its cause was not looked into here, because the comparator is being reworked elsewhere.
The run was `signoff sim signoff/sar8.toml trim --corner tt -j 2`, on the schematic.
With the flat bias branch from vref and the held first-stage reset of the slow-hot and fast-cold repairs, the same run reads at most 2.547 mV at -40 C and 2.172 mV at 85 C over the 30 samples, with the trim strength changing by -82.5 % to +7.7 % at -40 C. Why the worst sample improved was not looked into, since the row's own condition holds as well.
