# sine_ctrl sign-off timing at one corner

# load the routed design and its parasitics
foreach lib $::env(CTRL_LIBS) {
    read_liberty $lib
}
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_RESULTS)/6_final.spef

# report the worst paths for the log
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print the figures for the flow script
puts "corner $::env(CTRL_CORNER) setup_slack_ns [sta::worst_slack -max]"
puts "corner $::env(CTRL_CORNER) hold_slack_ns [sta::worst_slack -min]"
puts "corner $::env(CTRL_CORNER) slew_violations [sta::max_slew_violation_count]"
puts "corner $::env(CTRL_CORNER) capacitance_violations [sta::max_capacitance_violation_count]"
puts "corner $::env(CTRL_CORNER) fanout_violations [sta::max_fanout_violation_count]"
puts "corner $::env(CTRL_CORNER) antenna_violations [check_antennas]"
exit
