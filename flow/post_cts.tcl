#==================================================================================================
# post_cts.tcl  timing repair on the built clock tree
#==================================================================================================
# The stock CTS step skips its repair (SKIP_CTS_REPAIR_TIMING), so that the port budgets and
# latencies of the built tree are in place before both corners are repaired.
set ::clock_tree_built 1
source $::env(EUPTRIM_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
