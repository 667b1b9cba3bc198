# The stock report gives only the worst slack over all corners, so each corner is written here.
set path $::env(REPORTS_DIR)/6_corners.rpt
set file [open $path w]
close $file
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $path a]
    puts $file "corner $corner $check"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $path
  }
}
