# Worst setup and hold slack of each corner, beside the final report
set corner_report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $corner_report [format "%s %s worst slack %.4f" $corner $check \
      [worst_slack -corner $corner $min_max]]
  }
}
close $corner_report
