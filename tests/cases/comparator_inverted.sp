* ============================================================================
* comparator_inverted.sp  stand-in with its outputs swapped
* ============================================================================

.param rise_ns=0.9 fall_ns=0.5 memory_mv=0 input_memory=0 falling_edge=0
.param slow_edge=-1 slow_ns=0 slower_edge=-1 slower_ns=0

.include comparator_stand_in.inc

* outputs swapped
vclock comp_clk 0 pulse(0 1.8 2n 100p 100p 5.1n 10.4n)
adrive [q_b q] [out out_b] drive

.control
set num_threads=1
tran 5p 216n
.endc

.include ../../benches/comparator_measure.inc

.end
