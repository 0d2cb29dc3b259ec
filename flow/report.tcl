# Figures of the routed logic at one corner
# Each corner is timed in a session of its own, with its own Liberty and nothing else loaded.

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_REPORTS)

foreach lib $::env(FLOW_LIBERTY) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

if {$corner eq "typical"} {
  # power at 125 MHz
  # Inputs toggle once in ten cycles, and activity propagates from there through the logic.
  set_power_activity -input -activity 0.1
  report_power -digits 6 > $out/power_typical.rpt

  # router violations of the final database
  if {![design_is_routed]} {
    error "the final database has unrouted nets"
  }
  drt::check_drc -output_file $out/drc_final.rpt
} else {
  report_worst_slack -max -digits 4 > $out/slack_$corner.rpt
  report_worst_slack -min -digits 4 >> $out/slack_$corner.rpt
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $out/paths_$corner.rpt
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $out/paths_$corner.rpt
}
