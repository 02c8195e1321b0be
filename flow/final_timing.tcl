# One library corner of the routed engine, with the flow's extracted parasitics

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# reports
set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# figures
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
