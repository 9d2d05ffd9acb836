# Comparator decision time from a stale measure

A failed ngspice measure keeps its old value, and an `if` on an undefined vector is false.
The comparator bench's decision-time loop therefore printed 0 ns when `out` or `comp_clk` was missing, and 18 ns when the output switched before its clock edge, and either would have been judged.
Each read is now preset to -1, a time is taken only from a crossing between its clock edge and its sample, and figures are printed only when all six decisions were read.
