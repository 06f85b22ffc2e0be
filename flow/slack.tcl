# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/bhamix_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check flag} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $flag]]
  }
}
close $report
