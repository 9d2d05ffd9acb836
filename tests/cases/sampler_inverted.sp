* ============================================================================
* sampler_inverted.sp  plate that falls on every input step
* ============================================================================

.include sampler_stand_in.inc

* plate mirrored about 0.6 V
bcharge source settled i = (v(source) - v(settled)) / 1k
cplate  settled 0 1p
bflip   plate7 0 v = 1.2 - v(settled)

.control
set num_threads=1
tran 10p 1000n 0 20p
.endc

.include ../../benches/sampler_measure.inc

.end
