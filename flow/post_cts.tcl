# ----------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------------

# constraints on the tree
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
