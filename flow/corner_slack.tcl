# The flow's own metrics give one worst slack over all corners, so each
# corner and check is written to a report of its own.
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 \
      > $::env(REPORTS_DIR)/6_slack_${corner}_${delay}.rpt
  }
}
