# ----------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then repair
# ----------------------------------------------------------------------------

# SDC_FILE is unset by this step, so the constraints come by a name of their
# own. Read again now, the port delays count from the tree's mean arrival.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
