# POST_FINAL_REPORT_TCL of the stock flow: in its final session (routed layout, OpenRCX
# parasitics read), write the figures that flow/bench.py reads, one corner at a time:
#   setup_slack_ps  worst setup slack (and recovery), slow corner
#   hold_slack_ps   worst hold slack (and removal), fast corner
# and the paths behind them. The stock report (6_finish.rpt) gives only the worst over both.
set komrix_rpt $::env(REPORTS_DIR)/6_komrix_slack.rpt
set f [open $komrix_rpt w]
puts $f "setup_slack_ps = [format %.2f [sta::worst_slack -corner slow -max]]"
puts $f "hold_slack_ps = [format %.2f [sta::worst_slack -corner fast -min]]"
close $f
report_checks -corner slow -path_delay max -group_path_count 5 -format end >> $komrix_rpt
report_checks -corner slow -path_delay max -fields {slew cap fanout} >> $komrix_rpt
report_checks -corner fast -path_delay min -group_path_count 5 -format end >> $komrix_rpt
report_checks -corner fast -path_delay min -fields {slew cap fanout} >> $komrix_rpt
