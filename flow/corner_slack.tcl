# Worst slack at each corner

set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
puts $report "# corner check worst_slack_ns"
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $min_max]]
  }
}
close $report
puts "corner slack: wrote $path"
