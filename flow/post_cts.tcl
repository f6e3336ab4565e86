# ==============================================================================
# post_cts.tcl  timing repair against the built clock tree
# ==============================================================================

# The constraints are read again with the tree in place, so that the clock is
# propagated before repair_timing runs in place of the flow's own repair.
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
