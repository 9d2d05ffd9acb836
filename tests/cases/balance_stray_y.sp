* ============================================================================
* balance_stray_y.sp  Y probe on a stray node, must give no figure
* ============================================================================

* the probe sees 100 fF where the bus holds 16 units and more
cunit    unit      0  16f
ccoarse  coarse_x  0  598f
cbound   bound_x   0  296f
cbound_y bound_y   0  100f

runit    unit      0  10meg
rcoarse  coarse_x  0  10meg
rbound   bound_x   0  10meg
rbound_y bound_y   0  10meg

iunit    0  unit      dc 0 ac 1
icoarse  0  coarse_x  dc 0 ac 1
ibound   0  bound_x   dc 0 ac 1
ibound_y 0  bound_y   dc 0 ac 1

.include ../../benches/balance_measure.inc

.end
