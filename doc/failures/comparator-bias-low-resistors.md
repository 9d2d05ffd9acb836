# Comparator bias too low with slow devices and low resistors

At ss, 1.62 V and 85 C with resistors and capacitors at their low corner (crossing ss_low_rc_hot of Crossings outside the locked corners, section 2.1), the comparator bench on the schematic returns 4 wrong decisions out of 7 and no decision time, with the output held at the low rail, and the trim bench finds no offset within 64 mV.
At the same devices and -40 C (ss_low_rc_cold) the comparator still decides 1 mV in 2.94 ns, but the trim search at the trim condition (1.8 V, 27 C) sees 17 of 75 decisions unresolved at a tail bias of 8.75 uA, settles on code 23 and leaves 14.2 mV without mismatch. With 30 mismatch samples the worst sample there is left at 49.0 mV.
The tail bias follows R1, a res_high_po, by design, and the same slow devices with high resistors read 13.8 uA at the trim condition. The locked corners pair slow devices with high resistors only, so no CI run sees this case.
No change was made here, because the comparator is being reworked elsewhere. The crossing table keeps the case until it is mended and kept as a row, or listed.
