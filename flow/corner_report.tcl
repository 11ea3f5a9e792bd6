# Setup is judged at the slow corner and hold at the fast one, but the stock report gives each
# path group's worst over both corners, so each is reported again at its own corner.
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
set channel [open $filename w]
close $channel

foreach {delay corner} {max slow min fast} {
  set channel [open $filename a]
  puts $channel "\n=========================================================================="
  puts $channel "finish report_checks -path_delay $delay -corner $corner"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
  report_checks -path_delay $delay -corner $corner -digits 3 >> $filename
}
