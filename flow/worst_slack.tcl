# WORST SLACK
# The final report gives the setup slack alone. Both kinds, worst over both corners, go into a report of
# their own.
set report $::env(REPORTS_DIR)/6_worst_slack.rpt
set file [open $report w]
puts $file "finish report_worst_slack -max -min"
close $file
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
