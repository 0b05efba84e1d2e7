# Port budgets move with the built tree, so the SDC is read again before
# the timing repair that the flow was told to skip.
set ::clock_tree_built 1
source $::env(CAL_SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
