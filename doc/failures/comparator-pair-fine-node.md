# Larger comparator pair loaded the fine node

Doubling the input pair to 17.2/0.35 nf 4 raised the fine-node capacitance from 31.5 fF to 35.9 fF at ss_cold, above its 32 fF limit.
In reset the tail floats and settles near one threshold above the gates, so the pair sits at the edge of inversion and its gate capacitance is not small.
The pair went back to 8.6/0.35 nf 2, and the trim step is held by the tail bias instead.
