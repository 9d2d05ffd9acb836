# Supply lost on a long instance line

The first converter run left every phase_gen output at 0 V although its inputs toggled.
phase_gen has 134 pins, and when an instance line carries about 98 nodes or more, ngspice drops a node whose name equals a parameter of the deck, so the `vdd` pin was tied to a dead net (`.param vdd` is set by every corner).
A two-resistor subcircuit with 100 pins reproduces it, and a run with 97 pins does not.
sar8_analog now names its analog supply `vdda`, which is no parameter, so the long phase_gen line carries no parameter name.
