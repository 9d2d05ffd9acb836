# Comparator decision time at slow and hot

At ss, 1.62 V, 85 C the comparator bench (schematic) decided 1 mV in 2.95 ns with alternating signs and in 2.98 ns with the history cases, against a limit of 3 ns.
The tail was biased by M41 alone, whose gate sits on the reference current across R1. Both fall with temperature, so the tail current fell to 0.6 times its 27 C value at 85 C. A sweep with an ideal current into the bias diode showed that the trim step at 85 C is held best by about 0.77 times the 27 C current, and that 7 uA into the diode (about the 27 C value) gives 2.0 ns there. Moving M41 into stronger inversion with a longer R1 only flattened the cold end, and the hot end stayed at 0.6 times.
A second branch now adds a current that is nearly flat in temperature: vref drives R2 (160 um) into the diode M42, and M43 copies its 3 uA into bias_p. R1 went to 270 um and M41 to 1 um wide, so the tail current is about 1.9 times the 27 C value at -40 C and 0.7 times at 85 C, at about 1.4 times the former level.
With this bias alone the comparator bench read 1.99 ns at ss_hot. With the reset hold of the fast-cold repair added, it reads 2.30 ns at ss_hot, 1.78 ns at ss_cold and zero wrong decisions at every corner, and the trim row reads 2.33 mV at -40 C and 1.70 mV at 85 C over its 30 samples.
