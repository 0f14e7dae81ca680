# SLACK AT EACH CORNER
# The stock report gives the worst path over both corners; this one lists every path group's
# worst setup and hold slack at each corner, for the flow bench to read.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $slack_report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $slack_report
  }
}
