# ------------------------------------------------------------------------------
# post_cts.tcl  Timing repair on the built clock tree
# ------------------------------------------------------------------------------
# SDC_FILE is no longer set at this stage, so the path comes as TRIM_SDC.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
