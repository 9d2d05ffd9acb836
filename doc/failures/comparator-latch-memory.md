# Comparator output latch remembered the last decision

The first comparator drove a NAND set-reset latch straight from the second-stage nodes set_b and reset_b.
The gate capacitance that each NAND input presents depends on the state held in the latch, so the side that had won the last decision was loaded less and won again.
With the sign of a 1 mV input alternating every cycle, the comparator bench counted 7 wrong decisions out of 7 at the typical corner.
Each second-stage node now drives one inverter of its own, and the inverters set the latch through NMOS pull-downs, so both nodes see the same load whatever the latch holds.
The bench now reads zero wrong decisions at tt, ss_cold and ff_hot.
