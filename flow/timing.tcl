# Routed controller at one corner: the project's SDC, the flow's extracted parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
puts "antenna_violations [check_antennas]"
