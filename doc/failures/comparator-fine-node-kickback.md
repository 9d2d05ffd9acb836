# Tail kickback on the floating fine node at fast and cold

With the adc bench's step held to 40 ps, and with the higher tail current of the slow-hot repair, 3 of the converter's 140 decisions at ff_cold still went wrong, each on 2.3 to 2.7 mV in the b5 or b6 step, and 2 of the 16 codes came out one off. The same first decision stayed wrong with 10 ps steps, so it is a property of the circuit.
When the tail turns on, the pair's channels form and both inputs of the floating fine node jump by about 115 mV. The kick then drains into the joined sections, and the two sides do not recover alike, so the differential input swings by about 4.5 mV for about 0.2 ns. The comparator alone with equal floating loads on its inputs shows only a swing in proportion to its input (about 13 %), so the unequal recovery comes from the array around it. The bottom-plate drivers, which hold the plates of one side at vref and of the other at ground, are the likely source, but they were not probed. At ff_cold the first stage reaches the second stage's threshold in about 0.25 ns, inside that swing, and a 2.7 mV input was integrated as -1.8 mV.
The reset of dp and dn now ends about 0.3 ns after the tail turns on. A NOR of clk_b and its copy through R3 holds the reset switches on, so the pair's current runs to ground while the kick settles, and the first stage then integrates the settled input. The NOR starts the reset at once at the end of an evaluation.
The full adc run at ff_cold now takes all 140 decisions right and returns all 16 codes, and the comparator bench reads 0.77 ns at ff_cold and 2.30 ns at ss_hot.
