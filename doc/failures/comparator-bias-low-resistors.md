# Comparator bias too low with slow devices and low resistors

At ss, 1.62 V and 85 C with resistors and capacitors at their low corner (crossing ss_low_rc_hot of Crossings outside the locked corners, section 2.1), the comparator bench on the schematic of commit 3e34465 returned 4 wrong decisions out of 7 and no decision time, with the output held at the low rail, and the trim bench found no offset within 64 mV.
At the same devices and -40 C (ss_low_rc_cold) that comparator still decided 1 mV in 2.94 ns, but the trim search at the trim condition (1.8 V, 27 C) saw 17 of 75 decisions unresolved at a tail bias of 8.75 uA, settled on code 23 and left 14.2 mV without mismatch. With 30 mismatch samples the worst sample there was left at 49.0 mV.

The tail was biased by M41 alone, whose gate sits on the reference current across R1, a res_high_po. A low R1 lowers bias_n, and M41 near its threshold loses most of its current. Probed in reset on the present schematic, bias_n reads 0.668 V at ss_low_rc_hot against 0.887 V at ss_hot, and M41 carries 1.27 uA against 4.22 uA. The locked corners pair slow devices with high resistors only, so no CI run sees this case.

The flat branch of the slow-hot repair (R2 from vref into M42, copied by M43) mends it, because its current rises as the resistors fall (3.70 uA at ss_low_rc_hot against 2.95 uA at ss_hot). On the schematic of commit a1db76d the comparator bench decides in 2.57 ns at ss_low_rc_hot and 2.10 ns at ss_low_rc_cold with no wrong decision, the trim search leaves 0.016 mV without mismatch at both, and the 30 samples at ss_low_rc_cold and -40 C are left at 2.078 mV at most. The case stays in the crossing table, which is outside CI.
