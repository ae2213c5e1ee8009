foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# PATHS
report_checks -path_delay min_max -group_path_count 4 -format full_clock_expanded -fields {slew cap fanout} -digits 3

# SLACK
puts "constraints_complete = [check_setup -verbose]"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# LIMITS
# The limit report runs ahead of the counts because this OpenROAD crashes on the fanout count alone.
report_check_types -max_slew -max_capacitance -max_fanout
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
