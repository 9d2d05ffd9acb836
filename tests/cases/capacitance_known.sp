* ============================================================================
* capacitance_known.sp  known 25 fF behind the capacitance probe
* ============================================================================

cknown   x_p  0    25f
rhold_p  x_p  0    1g
iprobe   0    x_p  dc 0 ac 1

.include ../../benches/capacitance.inc

.end
