# phase_gen: non-overlaps lost to the skew of the control outputs

phase_gen orders dependent switches with delay chains, each of which starts from its own control bit.
Its non-overlaps therefore hold only while the control bits leave sar8_control together.
The stock flow holds every control output between 0.45 ns (fast corner) and 2.00 ns (slow corner) after the clock edge, so two bits may leave up to 1.55 ns apart.
With that width applied as adverse skew in the phase bench, every gap of phase_gen reads between -1.14 ns and -1.44 ns at tt and ff_cold, against a floor of 0.1 ns.

The cause is the architecture of phase_gen, not a device size.
The width of the window is set by the spread of one register's delay between the slow and fast Liberty corners (about 3 to 1), so no flow setting brings it near the 0.1 ns that phase_gen tolerates.
A fix must make the order independent of the arrival of the control bits, for example by interlocking each follower with the gate of its leader, or by retiming the control word inside phase_gen.
It is not made yet, and the six phase gap rows are listed in `signoff/pending` with the attempts in `doc/attempts.md` section 9.
