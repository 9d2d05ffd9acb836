# Negative values in an ngspice compose list

`compose expected_mv values 1 -1 1 -500` does not give four values. ngspice reads the list as expressions and joins `1 -1` into `1-1`, so the first history measure held 10 expected inputs instead of 21, most of them wrong, and refused every deck.
Each negative value is now written in parentheses, `values 1 (-1) 1 (-500)`, and the measure reads every input back against the list, so a list that is parsed wrongly gives no figure instead of a false count.
