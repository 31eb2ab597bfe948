# Port budgets count from the mean clock arrival at the registers, which is known once the tree
# is built, so the SDC is read again before timing repair.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
