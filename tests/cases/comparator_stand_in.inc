* ============================================================================
* comparator_stand_in.inc  clocked sign detector with set delays
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, inputs and evaluate clock as in the bench
* ----------------------------------------------------------------------------
vsupply vdd 0 1.8
vinp    inp 0 pulse(0.5005 0.4995 9.8n 100p 100p 10.3n 20.8n)
vinn    inn 0 pulse(0.4995 0.5005 9.8n 100p 100p 10.3n 20.8n)

* ----------------------------------------------------------------------------
* Sign of the input and the stand-in's own clock
* ----------------------------------------------------------------------------
* The stand-in clock repeats comp_clk, except that each rising edge k comes
* shift_k ns late. That makes one decision slower than the rest of its sign.
bsign sign 0 v = v(inp) > v(inn) ? 1.8 : 0
vflop_clock flop_clock 0 pwl(
+ 0 0
+ {2n + shift0*1n}     0  {2.1n + shift0*1n}  1.8  7.2n  1.8  7.3n  0
+ {12.4n + shift1*1n}  0  {12.5n + shift1*1n} 1.8  17.6n 1.8  17.7n 0
+ {22.8n + shift2*1n}  0  {22.9n + shift2*1n} 1.8  28n   1.8  28.1n 0
+ {33.2n + shift3*1n}  0  {33.3n + shift3*1n} 1.8  38.4n 1.8  38.5n 0
+ {43.6n + shift4*1n}  0  {43.7n + shift4*1n} 1.8  48.8n 1.8  48.9n 0
+ {54n + shift5*1n}    0  {54.1n + shift5*1n} 1.8  59.2n 1.8  59.3n 0
+ {64.4n + shift6*1n}  0  {64.5n + shift6*1n} 1.8  69.6n 1.8  69.7n 0 )
asense [sign flop_clock] [sign_digital flop_clock_digital] sense
.model sense adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)

* ----------------------------------------------------------------------------
* Flop and output drivers
* ----------------------------------------------------------------------------
* The flop's own delays are the decision times less the 50 ps clock delay and
* half the 100 ps output edge.
.model flop d_dff(clk_delay=50p rise_delay={rise_ns*1n - 100p} fall_delay={fall_ns*1n - 100p})
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
