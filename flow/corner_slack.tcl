# WORST SLACK BY CORNER
set path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $path w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $path a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $path
    }
}
