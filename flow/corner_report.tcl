# Worst setup and hold path at each corner of the finished design; ORFS's own report keeps only the worst overall.
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set file [open $report w]
close $file
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded -digits 4 >> $report
    }
}
