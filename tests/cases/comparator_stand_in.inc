* ============================================================================
* comparator_stand_in.inc  clocked sign detector with set delays and memory
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and inputs as in the bench
* ----------------------------------------------------------------------------
vsupply vdd 0 1.8
.include ../../benches/comparator_cases.inc
rinp    inp_source inp 1
rinn    inn_source inn 1

* ----------------------------------------------------------------------------
* Sign with memory
* ----------------------------------------------------------------------------
* memory_mv pulls each decision toward the last one (away from it when
* negative), and input_memory adds that fraction of the input seen 10.4 ns
* earlier, one decision back, through a delay line.
bdifference difference 0   v = v(inp) - v(inn)
rline       difference line 50
tdelay      line 0 line_end 0 z0=50 td=10.4n
rend        line_end 0 50
bsign sign 0 v = v(inp) - v(inn) + memory_mv * 1e-3 * (v(q_level) / 0.9 - 1)
+              + input_memory * 2 * v(line_end) > 0 ? 1.8 : 0

* ----------------------------------------------------------------------------
* Stand-in clock
* ----------------------------------------------------------------------------
* The stand-in clock repeats comp_clk, except that the rising edges named
* slow_edge and slower_edge come slow_ns and slower_ns late, which makes
* those decisions slower than the rest of their sign. With falling_edge = 1
* the flop takes the falling edge instead.
.func shift(k) = {slow_ns * (k == slow_edge) + slower_ns * (k == slower_edge)}
.func edge(k)  = {2n + k * 10.4n + shift(k) * 1n}
.func fall(k)  = {7.2n + k * 10.4n}
vflop_clock flop_clock 0 pwl(
+ 0 0
+ {edge(0)} 0 {edge(0) + 0.1n} 1.8 {fall(0)} 1.8 {fall(0) + 0.1n} 0
+ {edge(1)} 0 {edge(1) + 0.1n} 1.8 {fall(1)} 1.8 {fall(1) + 0.1n} 0
+ {edge(2)} 0 {edge(2) + 0.1n} 1.8 {fall(2)} 1.8 {fall(2) + 0.1n} 0
+ {edge(3)} 0 {edge(3) + 0.1n} 1.8 {fall(3)} 1.8 {fall(3) + 0.1n} 0
+ {edge(4)} 0 {edge(4) + 0.1n} 1.8 {fall(4)} 1.8 {fall(4) + 0.1n} 0
+ {edge(5)} 0 {edge(5) + 0.1n} 1.8 {fall(5)} 1.8 {fall(5) + 0.1n} 0
+ {edge(6)} 0 {edge(6) + 0.1n} 1.8 {fall(6)} 1.8 {fall(6) + 0.1n} 0
+ {edge(7)} 0 {edge(7) + 0.1n} 1.8 {fall(7)} 1.8 {fall(7) + 0.1n} 0
+ {edge(8)} 0 {edge(8) + 0.1n} 1.8 {fall(8)} 1.8 {fall(8) + 0.1n} 0
+ {edge(9)} 0 {edge(9) + 0.1n} 1.8 {fall(9)} 1.8 {fall(9) + 0.1n} 0
+ {edge(10)} 0 {edge(10) + 0.1n} 1.8 {fall(10)} 1.8 {fall(10) + 0.1n} 0
+ {edge(11)} 0 {edge(11) + 0.1n} 1.8 {fall(11)} 1.8 {fall(11) + 0.1n} 0
+ {edge(12)} 0 {edge(12) + 0.1n} 1.8 {fall(12)} 1.8 {fall(12) + 0.1n} 0
+ {edge(13)} 0 {edge(13) + 0.1n} 1.8 {fall(13)} 1.8 {fall(13) + 0.1n} 0
+ {edge(14)} 0 {edge(14) + 0.1n} 1.8 {fall(14)} 1.8 {fall(14) + 0.1n} 0
+ {edge(15)} 0 {edge(15) + 0.1n} 1.8 {fall(15)} 1.8 {fall(15) + 0.1n} 0
+ {edge(16)} 0 {edge(16) + 0.1n} 1.8 {fall(16)} 1.8 {fall(16) + 0.1n} 0
+ {edge(17)} 0 {edge(17) + 0.1n} 1.8 {fall(17)} 1.8 {fall(17) + 0.1n} 0
+ {edge(18)} 0 {edge(18) + 0.1n} 1.8 {fall(18)} 1.8 {fall(18) + 0.1n} 0
+ {edge(19)} 0 {edge(19) + 0.1n} 1.8 {fall(19)} 1.8 {fall(19) + 0.1n} 0
+ {edge(20)} 0 {edge(20) + 0.1n} 1.8 {fall(20)} 1.8 {fall(20) + 0.1n} 0 )
btrigger trigger 0 v = falling_edge > 0.5 ? 1.8 - v(flop_clock) : v(flop_clock)
asense [sign trigger] [sign_digital trigger_digital] sense
.model sense adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)

* ----------------------------------------------------------------------------
* Flop and output drivers
* ----------------------------------------------------------------------------
* The flop's own delays are the decision times less the 50 ps clock delay and
* half the 100 ps output edge.
aflop   sign_digital trigger_digital null null q q_b flop
amemory [q] [q_level] drive
.model flop d_dff(clk_delay=50p rise_delay={rise_ns*1n - 100p} fall_delay={fall_ns*1n - 100p})
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
