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
  # power at 125 MHz, in lock
  # In lock the sequencer is in Run: the register port and reset are quiet, inwin stays high, and
  # the early flag dithers about the servoed delay, taken as a change every other cycle. The
  # band search, gain calibration, sequencer, register writes, gain scaling and accumulator
  # start then hold their clock gates off by construction, so each gate's enable is set low and
  # its clock carries no activity. Activity propagates from there through the logic.
  set_power_activity -input -activity 0.1
  set_power_activity -input_ports [get_ports {rst_ni inwin_i}] -activity 0 -duty 1
  set_power_activity -input_ports [get_ports {reg_we_i reg_addr_i* reg_wdata_i*}] -activity 0 -duty 0
  set_power_activity -input_ports [get_ports early_i] -activity 0.5
  set gates [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]
  if {[llength $gates] != 6} {
    error "expected 6 clock gates in the routed logic, found [llength $gates]"
  }
  foreach gate $gates {
    set_power_activity -pins [get_pins -of_objects $gate -filter "name == GATE"] -activity 0 -duty 0
  }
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
