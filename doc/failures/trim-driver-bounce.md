# Trim pin bounce gave the comparator an offset in the converter

In the first converter run at tt every code came out one below the ideal one, and a probe showed the comparator deciding 0 for a 3.8 mV input of the other sign in cycle 2.
The varactors of the trim hung on the trim pins, which a kit buffer drives, while their fixed copies on the other node sat on the supply rails. As dp and dn rose, the varactor charge made the buffered trim4 pin bounce by about 60 mV, which pushed dp ahead of dn, a first-stage offset of about 4 mV that the comparator bench and the trim bench, with ideal trim levels, could not see.
Each varactor group, trimmed and fixed, now hangs on its own local inverter of equal size, so both nodes see the same source impedance. The trimmed group moved to dn and is driven with the inverted bit, which keeps the trim direction.
The same probe then decided 1 for the 3.8 mV input at 1.4 ns.
