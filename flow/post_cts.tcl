# Timing repair after the tree

# Port budgets against the built tree
set ::clock_tree_built 1
source $::env(WTS_SDC_FILE)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
