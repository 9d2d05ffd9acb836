# d_cosim port wider than 32 bits

With the control word on one 65-bit output port, the smoke deck under d_cosim and Icarus never finished its transient, and with a 40-bit counter in its place the lowest output bit never rose.
The Icarus shim of ngspice keeps each port's value in one 32-bit VPI word, so a port wider than 32 bits is not supported.
A counter with three inputs ran correctly up to 32 output bits and hung at 33.
sar8_cosim now leaves on four output ports of 17, 16, 16 and 16 bits, declared in the order of the control word, so a deck keeps one node list of 65 nodes in the same order.
tests/cases/cosim_smoke.sp checks that order through d_cosim.
