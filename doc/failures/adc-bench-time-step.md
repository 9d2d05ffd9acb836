# Converter bench time step too long for the comparator latch

At ff, 1.98 V, -40 C the adc bench (schematic) returned 9 of its 16 inputs one code off, and 9 of its 128 decisions went against settled inputs of 2.3 to 4.0 mV. The pattern looked like a memory of the last decision.
The comparator's internal nodes in that run showed its second stage deciding within one or two simulator steps of about 100 ps, the print step of the deck, which ngspice also took as its largest step. At this corner the latch regenerates with a time constant of about 28 ps, and a trapezoidal step longer than twice that constant reverses the growth of a small imbalance, so the latch fell to a side set by integration error.
The comparator alone has no such memory: with the history cases of the comparator bench it decides 0.1 mV correctly at ff_cold after 500 mV of either sign and after repeated signs. The first six conversions of the same deck, run again with the step held to 50, 25 and 10 ps, gave the same 42 decisions, all right, where 100 ps steps gave three wrong ones.
The adc bench now holds its step to 40 ps. A full run at ff_cold took 22 minutes of wall time with 100 ps steps and now takes about 33 minutes of CPU time, so the bench's time limit went from 30 to 60 minutes.
