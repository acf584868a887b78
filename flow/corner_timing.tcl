# Routed block at one library corner

# Load one corner alone, as sign-off does
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

# Read the constraints as after the tree, then the flow's extracted parasitics
set ::clock_tree_built 1
read_sdc $::env(TAFFRAIL_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Keep the constraints as read, derates included, beside the report
write_sdc -no_timestamp [file rootname $report].sdc

# Write the figures first, then the paths behind them
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(FLOW_LIBERTY)"
puts $out "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $out "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $out "setup_tns_ns [format %.4f [total_negative_slack -max]]"
puts $out "hold_tns_ns [format %.4f [total_negative_slack -min]]"
puts $out "registers [llength [all_registers]]"
set power [sta::design_power [sta::cmd_scene]]
puts $out "power_w [format %.6e [lindex $power 3]]"
close $out

# Write the worst paths of each kind, then the half-cycle paths and the Gray bus
set paths [file rootname $report].paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $paths
report_checks -from [get_pins {*gray_sampled*/CLK}] -path_delay max -format full_clock_expanded -digits 3 >> $paths
report_checks -to [get_pins {*gray_meta*/RESET_B}] -path_delay max -format full_clock_expanded -digits 3 >> $paths
report_checks -to [get_pins {*gray_meta*/D}] -path_delay max -format full_clock_expanded -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
check_setup -verbose >> $paths
