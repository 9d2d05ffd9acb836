# ============================================================================
# post_cts.tcl  timing repair with the built clock tree
# ============================================================================

set ::clock_tree_built 1
source $::env(SAR8_SDC)
repair_timing_helper
source [file join $::env(SAR8_ROOT) flow padding.tcl]
detailed_placement
