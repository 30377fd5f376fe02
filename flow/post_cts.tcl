# Port budgets again, now against the built tree, then the timing repair that cts.tcl skipped.
# ORFS has unset SDC_FILE by this step, so the path comes in as BIST_SDC.
set ::clock_tree_built 1
source $::env(BIST_SDC)
repair_timing_helper
detailed_placement
