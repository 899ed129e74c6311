# After the clock tree: port budgets against the built tree, then setup and hold repair at both corners.
set ::clock_tree_built 1
source $::env(AEGEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
