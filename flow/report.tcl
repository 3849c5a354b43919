# rota_ring routed timing

source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc

# Read the project's own constraints again
read_sdc $::env(ROTA_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# Scale the extraction for each corner
# adjust_rc scales from the extracted values each time, not from the last adjustment.
set rc_factors {slow 1.11 fast 0.89}
foreach corner $::env(CORNERS) {
  set factor [dict get $rc_factors $corner]
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  set spef $::env(RESULTS_DIR)/5_route_$corner.spef
  write_spef $spef
  read_spef -corner $corner $spef
}

# Report each corner
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts "corner $corner setup_slack_ns $setup hold_slack_ns $hold"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count antenna violations on the routed nets
puts "antenna_nets [check_antennas]"
