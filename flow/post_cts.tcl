# Port budgets again, now against the built tree, then the timing repair that cts.tcl skipped.
# ORFS has unset SDC_FILE by this step, so the path comes in as BIST_SDC.
set ::clock_tree_built 1
source $::env(BIST_SDC)
repair_timing_helper
detailed_placement
# The pass above inserts no hold buffer on the reset net, whose removal checks fail at the slow
# corner at short clocks, because each buffer would take setup margin. This pass may spend that
# margin, and the finished design's reports still judge every setup path at both corners.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose
detailed_placement
