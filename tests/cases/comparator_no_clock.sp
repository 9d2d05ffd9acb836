* ============================================================================
* comparator_no_clock.sp  deck without the comp_clk node
* ============================================================================

.param rise_ns=0.9 fall_ns=0.5
.param shift0=0 shift1=0 shift2=0 shift3=0 shift4=0 shift5=0 shift6=0

.include comparator_stand_in.inc

* no comp_clk source
aflop  sign_digital flop_clock_digital null null q q_b flop
adrive [q q_b] [out out_b] drive

.control
set num_threads=1
tran 5p 74.8n
.endc

.include ../../benches/comparator_measure.inc

.end
