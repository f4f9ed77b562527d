set ::clock_tree_built 1
source $::env(CPLL_CONSTRAINTS)

repair_timing_helper

detailed_placement
check_placement -verbose
