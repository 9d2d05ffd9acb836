* ============================================================================
* sampler_stuck.sp  plate held at 0.6 V
* ============================================================================

.include sampler_stand_in.inc

* plate held
vstuck plate7 0 0.6

.control
set num_threads=1
tran 10p 1000n 0 20p
.endc

.include ../../benches/sampler_measure.inc

.end
