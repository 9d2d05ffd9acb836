# Comparison signs in ngspice control lines

In a `.control` block, `let high = out_end > half` does not compare. ngspice takes `>` as an output redirection, writes a file named `half` into the run folder and leaves `high` equal to `out_end`.
The first comparator bench therefore counted every decision as wrong.
Control lines now use the word operators `gt`, `lt`, `ge`, `eq`, `ne` and `and`, and no control line of the comparator or trim benches contains `<` or `>`.
