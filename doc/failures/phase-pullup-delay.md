# phase_gen: tiers crossed at ss_cold with long pull-ups

The first phase_gen delayed the falling edges of samp and of the driver data with long-L pull-ups.
At ss_cold those delays grew far more than the long-L pull-downs of the other tiers, so samp opened 0.13 ns after en rose in cycle 2.
Every delay is now a long pull-down, with two such stages in series where both edges need one.
The phase bench then holds every gap at 0.16 ns or more at tt, ss_cold and ff_hot.
