# plate_driver: lvt pull-up below its minimum length

The first plate_driver drew its pull-up stack as pfet_01v8_lvt at L = 0.15 um.
The kit models that device only from L = 0.35 um, so ngspice stopped with "could not find a valid modelname".
Both pull-up devices now use L = 0.35 um at W = 4 um, which settles a 17 fF unit to 1 mV of vref in 1.5 ns at ss_cold.
