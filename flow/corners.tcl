# ---------------------------------------------------------------- corners.tcl
# Worst setup and hold slack of each corner after routing

# The stock final report gives the worst path over both corners together,
# and this one gives each corner alone, from the same parasitics.
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $report

proc append_line {path text} {
    set channel [open $path a]
    puts $channel $text
    close $channel
}

foreach corner $::env(CORNERS) {
    append_line $report "corner $corner"
    append_line $report "setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 3 >> $report
    append_line $report "hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 3 >> $report
}
