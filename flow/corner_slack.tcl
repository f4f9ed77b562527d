# worst setup and hold endpoint of every path group at each corner
proc write_corner_slack {slack_file} {
  close [open $slack_file w]
  foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
      set section [open $slack_file a]
      puts $section "== $check $corner"
      close $section
      report_checks -corner $corner -path_delay $delay -format end -digits 2 >> $slack_file
    }
  }
}
