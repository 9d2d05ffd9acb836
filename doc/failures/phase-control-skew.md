# phase_gen: non-overlaps lost to the skew of the control outputs

phase_gen ordered dependent switches with delay chains, each of which started from its own control bit.
Its non-overlaps therefore held only while the control bits left sar8_control together.
The stock flow holds every control output between 0.45 ns (fast corner) and 2.00 ns (slow corner) after the clock edge, so two bits may leave up to 1.55 ns apart.
With that width applied as adverse skew in the phase bench, every gap of phase_gen read between -1.14 ns and -1.44 ns at tt and ff_cold, against a floor of 0.1 ns.

The cause was the architecture of phase_gen, not a device size.
The width of the window is set by the spread of one register's delay between the slow and fast Liberty corners (about 3 to 1), so no flow setting brings it near the 0.1 ns that phase_gen tolerated.

## Fix

Each follower now waits for the gate of its leader instead of a delay, in the way of a non-overlapping clock generator.
The interlocks are listed in the following table.

| Follower | Waits for | Leader's edge sensed |
|---|---|---|
| en on (cycle 2) | samp off | samp_gb high |
| vcm, short and replica on (cycle 0) | en off | en_idle, two inverters after en_b |
| sections on (cycle 0) | en off | en_idle |
| samp on (cycle 0) | every section, the replica, vcm and short on | sec_gb, rep_gb, vcm_g, short_g |
| samp off (cycle 2) | vcm and short off | vcm_g, short_g |
| S on and the equalize pulse (cycle 7) | every section and the replica off | sec_gb, rep_gb |
| spare unit data, bits 14 and 15 (cycle 6) | S off | s_gb, through a latch shut while S and en are on |

samp is a static C-element, and the replica, S and the sections hold themselves on until their own bit falls, since their leaders change state again while they stay on.
Every leader still turns off at once from its own bit.
The phase bench on the schematic holds every row at the five corners with the skew applied as before (doc/attempts.md section 9).
The worst gap is 0.121 ns (samp to en, ff_cold), and the two dependent non-overlaps of cycle 2 read 0.479 ns at ss_cold and 0.468 ns at ss_hot.
The adc bench at tt converts its 16 held inputs to their ideal codes on this schematic.

Two of the orders cannot be decided from the control word alone, because the follower also moves in other cycles without its leader.
The section bits rise in cycle 0 after en goes off, but sections 0 to 6 and 8 to 14 also join in cycles 8 to 11 with the drivers on.
A rising section bit therefore waits for en only while samp, vcm_on, short_on or rep_on is high, which holds in cycle 0 and never in cycles 7 to 11.
When the bits leave together, the NOR of those four bits (free) falls 68 ps (ff_cold) to 139 ps (ss_cold) before the delayed section bit reaches the gate logic.
A section bit that leaves sar8_control earlier than all four of these bits by more than that would join before the drivers turn off.
samp still waits for every section gate, so the case of design review R9 stays covered.
Bits 0 to 13 of the driver data move in cycles 3 to 5 with S on, and only the spare unit moves in cycle 6, so only bits 14 and 15 are held for S, and the phase bench reads the cycle-6 data gap on them.
