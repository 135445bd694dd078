# worst setup path at the slow library, worst hold path at the fast one, after extraction
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
puts $channel "setup slow"
close $channel
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 4 >> $report
set channel [open $report a]
puts $channel "hold fast"
close $channel
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 4 >> $report
