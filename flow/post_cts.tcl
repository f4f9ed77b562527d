set ::clock_tree_built 1
source $::env(CPLL_CONSTRAINTS)

repair_timing_helper

detailed_placement
check_placement -verbose

# slack after the repair, which the flow bench reads before it routes
estimate_parasitics -placement
source [file join [file dirname [info script]] corner_slack.tcl]
write_corner_slack $::env(REPORTS_DIR)/4_corner_slack.rpt
