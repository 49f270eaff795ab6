# ==========================================================================================
# slack.tcl: worst slack of the routed layout at slow and fast
# ==========================================================================================
# Both corners are loaded here whatever the flow itself was given, and the committed SDC is
# read, so that the figures do not follow a setting of the flow. The time unit goes into the
# report because the libraries are in ps.
define_corners slow fast
foreach lib $::env(FLOW_SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(FLOW_FAST_LIBS) { read_liberty -corner fast $lib }

read_db   $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc  $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set report [open $::env(FLOW_REPORT) w]
puts $report "time_unit [sta::unit_scale_suffix time]"
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    puts $report [format "slack %-5s %-6s %.4f" $check $corner $slack]
  }
}
close $report

# the paths behind the figures, for the reader
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 3 -digits 1 > $::env(FLOW_PATHS).$corner.max
  report_checks -path_delay min -corner $corner -group_path_count 3 -digits 1 > $::env(FLOW_PATHS).$corner.min
}
