* ============================================================================
* comparator_falling_edge.sp  stand-in that decides on the falling clock edge
* ============================================================================

.param rise_ns=0.9 fall_ns=0.5
.param shift0=0 shift1=0 shift2=0 shift3=0 shift4=0 shift5=0 shift6=0

.include comparator_stand_in.inc

* clock
vclock comp_clk 0 pulse(0 1.8 2n 100p 100p 5.1n 10.4n)

* flop on the falling edge
aflip  flop_clock_digital falling_digital invert
aflop  sign_digital falling_digital null null q q_b flop
adrive [q q_b] [out out_b] drive

.control
set num_threads=1
tran 5p 74.8n
.endc

.include ../../benches/comparator_measure.inc

.end
