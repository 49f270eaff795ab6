# ==========================================================================================
# figures.tcl: worst slack at each corner after extraction
# ==========================================================================================
# Runs at the end of the flow's final report, once the SPEF is read, so the slack is that of
# the routed layout. The time unit goes into the report because the figures are not in ns.
set figures_file [open $::env(REPORTS_DIR)/flow_figures.rpt w]
puts $figures_file "time_unit [sta::unit_scale_suffix time]"

foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    puts $figures_file [format "slack %-5s %-6s %.4f" $check $corner $slack]
  }
}
close $figures_file
