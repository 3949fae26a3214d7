# ----------------------------------------------------------------------------
# corner_report.tcl   worst slack of each corner after routing
# ----------------------------------------------------------------------------

# The flow's own reports give the worst path over all corners only, so each
# corner's worst setup and hold slack is written here, after its extraction.
set file $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $file

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set out [open $file a]
        puts $out "corner $corner $check"
        close $out
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $file
    }
}
