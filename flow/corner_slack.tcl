# WORST SLACK PER CORNER
# The stock reports give the worst slack over both corners together, so each corner is reported here.
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $slack_file "setup_slack_ns slow [sta::worst_slack -max -corner slow]"
puts $slack_file "hold_slack_ns fast [sta::worst_slack -min -corner fast]"
close $slack_file

report_checks -path_delay max -corner slow -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt
