# Worst setup and hold path of each corner, read by flow/figures.py.
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format end -digits 4 \
    > $::env(REPORTS_DIR)/6_corner_$corner.rpt
}
