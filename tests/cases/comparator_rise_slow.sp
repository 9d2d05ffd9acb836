* ============================================================================
* comparator_rise_slow.sp  rise 1.2 ns, fall 0.7 ns, slow decisions early
* ============================================================================

.param rise_ns=0.9 fall_ns=0.5
.param shift0=0 shift1=0 shift2=0.3 shift3=0 shift4=0 shift5=0.2 shift6=0

.include comparator_stand_in.inc

* clock, flop and outputs
vclock comp_clk 0 pulse(0 1.8 2n 100p 100p 5.1n 10.4n)
aflop  sign_digital flop_clock_digital null null q q_b flop
adrive [q q_b] [out out_b] drive

.control
set num_threads=1
tran 5p 74.8n
.endc

.include ../../benches/comparator_measure.inc

.end
