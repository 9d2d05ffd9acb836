* ============================================================================
* capacitance_open.sp  probe with no x_p node, must give no figure
* ============================================================================

cknown   other  0  25f
rhold    other  0  1g
iprobe   0  other  dc 0 ac 1

.include ../../benches/capacitance.inc

.end
