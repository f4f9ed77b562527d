# slack on the extracted layout
source [file join [file dirname [info script]] corner_slack.tcl]
write_corner_slack $::env(REPORTS_DIR)/6_corner_slack.rpt
