* ============================================================================
* comparator_fall_late.sp  fall 1.2 ns in the repeated signs, a shorter one earlier
* ============================================================================

.param rise_ns=0.5 fall_ns=0.9 memory_mv=0 input_memory=0 falling_edge=0
.param slow_edge=3 slow_ns=0.1 slower_edge=17 slower_ns=0.3

.include comparator_stand_in.inc

* clock and outputs
vclock comp_clk 0 pulse(0 1.8 2n 100p 100p 5.1n 10.4n)
adrive [q q_b] [out out_b] drive

.control
set num_threads=1
tran 5p 216n
.endc

.include ../../benches/comparator_measure.inc

.end
