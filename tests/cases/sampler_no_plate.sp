* ============================================================================
* sampler_no_plate.sp  stand-in whose plate is not named plate7
* ============================================================================

.include sampler_stand_in.inc

* plate under another name
bcharge source plate i = (v(source) - v(plate)) / 1k
cplate  plate 0 1p

.control
set num_threads=1
tran 10p 1000n 0 20p
.endc

.include ../../benches/sampler_measure.inc

.end
