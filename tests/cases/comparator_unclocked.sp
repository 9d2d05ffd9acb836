* ============================================================================
* comparator_unclocked.sp  output that follows the input before the clock
* ============================================================================

.param rise_ns=0.9 fall_ns=0.5
.param shift0=0 shift1=0 shift2=0 shift3=0 shift4=0 shift5=0 shift6=0

.include comparator_stand_in.inc

* clock
vclock comp_clk 0 pulse(0 1.8 2n 100p 100p 5.1n 10.4n)

* output straight from the input sign
adrive [sign_digital] [out] drive

.control
set num_threads=1
tran 5p 74.8n
.endc

.include ../../benches/comparator_measure.inc

.end
