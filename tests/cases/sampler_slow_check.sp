* ============================================================================
* sampler_slow_check.sp  check network that reads 2 ns
* ============================================================================

.include sampler_stand_in.inc

* check capacitance doubled
ccheck_extra check 0 0.5p

* plain 1 ns plate
bcharge source plate7 i = (v(source) - v(plate7)) / 1k
cplate  plate7 0 1p

.control
set num_threads=1
tran 10p 1000n 0 20p
.endc

.include ../../benches/sampler_measure.inc

.end
