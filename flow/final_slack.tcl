# worst setup and hold endpoint of every path group at each corner, after extraction
set slack_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_file w]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set section [open $slack_file a]
    puts $section "== $check $corner"
    close $section
    report_checks -corner $corner -path_delay $delay -format end -digits 2 >> $slack_file
  }
}
