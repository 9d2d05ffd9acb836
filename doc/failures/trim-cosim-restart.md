# Converter trim with a second transient under d_cosim

The first converter trim ran one transient for each decision in one ngspice session, as the comparator trim does.
The first decision was right, and every later one read the comparator output of a converter whose logic never left reset.
The log of each later transient held the line "This VVP simulation has already run and can not be reused", because the Icarus shim of d_cosim runs its compiled design once for each ngspice process.
The converter trim now runs one transient for the whole search, pauses it with `stop when time > T` before the clock edge that would register each b1 decision, sets the trim pins and the input with `alter`, and resumes it.
A reset pulse after each pause starts the next conversion, so each decision still costs three cycles.
ngspice prints "Too many iterations without convergence" and "tran simulation interrupted" at each pause, which is how it reports a stop and not a failure.
A transient that really stops early leaves its last time point before the pause, which the search counts as incomplete, and the procedure then fails.
