# rota_ring routed timing

source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc

# Read the project's own constraints again
read_sdc $::env(ROTA_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires once
# The kit's reference rule set (IHP_rcx_patterns.rules, the platform's RCX_RULES) is nominal
# and has no corners, so both library corners read the same extraction, unscaled.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/5_route.spef
write_spef $spef
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $spef
}

# Report each corner and its worst hold path
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts "corner $corner setup_slack_ns $setup hold_slack_ns $hold"
  set worst [lindex [find_timing_paths -path_delay min -scenes $corner -sort_by_slack] 0]
  if {$worst ne ""} {
    set from [get_full_name [get_property $worst startpoint]]
    set to [get_full_name [get_property $worst endpoint]]
    puts "corner $corner hold_path $from $to"
  }
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count antenna violations on the routed nets
puts "antenna_nets [check_antennas]"
