* ============================================================================
* balance_light_y.sp  bus Y below half the coarse node, 20 fF units
* ============================================================================

* X holds 40 fF, Y 41 fF and the coarse node 86 fF besides their units
cunit    unit      0  20f
ccoarse  coarse_x  0  726f
cbound   bound_x   0  360f
cbound_y bound_y   0  361f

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
