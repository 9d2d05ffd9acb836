* ============================================================================
* balance_no_y.sp  deck without the bound_y node, must give no figure
* ============================================================================

cunit    unit      0  16f
ccoarse  coarse_x  0  598f
cbound   bound_x   0  296f

runit    unit      0  10meg
rcoarse  coarse_x  0  10meg
rbound   bound_x   0  10meg

iunit    0  unit      dc 0 ac 1
icoarse  0  coarse_x  dc 0 ac 1
ibound   0  bound_x   dc 0 ac 1

.include ../../benches/balance_measure.inc

.end
