# Worst slack at each corner

# write each path group's worst setup and hold slack; the group asynchronous holds the
# reset's recovery and removal checks
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corners_report w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $corners_report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corners_report
    }
}
