# One Liberty corner at a time, on the routed and extracted design.
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(LOGIC_SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
check_setup -verbose
puts "worst setup [sta::worst_slack_cmd max]"
puts "worst hold [sta::worst_slack_cmd min]"
puts "antenna violations [check_antennas]"
