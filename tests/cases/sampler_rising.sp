* ============================================================================
* sampler_rising.sp  time constant rising from 1 ns to 2 ns
* ============================================================================

.include sampler_stand_in.inc

* The level is rounded to the 50 mV grid, so the resistance holds through
* each 10 mV step. Level L then gives 1 ns * (1 + L / 1.2).
bcharge source plate7 i = (v(source) - v(plate7)) / (1k * (1 + nint(v(source) * 20) / 24))
cplate  plate7 0 1p

.control
set num_threads=1
tran 10p 1000n 0 20p
.endc

.include ../../benches/sampler_measure.inc

.end
