# Timing of the routed SAR at one corner

read_liberty $::env(SAR_LIBERTY)
read_db $::env(SAR_ODB)
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SAR_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

puts "setup path begin"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "setup path end"
report_worst_slack -max -digits 4

puts "hold path begin"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "hold path end"
report_worst_slack -min -digits 4
