* ============================================================================
* sampler_falling.sp  time constant falling from 3 ns to 1.5 ns
* ============================================================================

.include sampler_stand_in.inc

* Level L gives 1.5 ns * (2 - L / 1.2), on the 50 mV grid.
bcharge source plate7 i = (v(source) - v(plate7)) / (1.5k * (2 - nint(v(source) * 20) / 24))
cplate  plate7 0 1p

.control
set num_threads=1
tran 10p 1000n 0 20p
.endc

.include ../../benches/sampler_measure.inc

.end
