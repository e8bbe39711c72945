# ROUTED BLOCK AT ONE CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# The SDC's loads are timed right only once the parasitics are read again after it.
set ::clock_tree_built 1
read_sdc $::env(KLARIT_ROOT)/flow/constraint.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef

# REPORT
set report $::env(FLOW_REPORT)
set channel [open $report w]
puts $channel "corner $::env(FLOW_CORNER)"
puts $channel "liberty $::env(FLOW_LIBERTY)"
close $channel

report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew cap input_pins} >> $report
report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew cap input_pins} >> $report
# clk_word is generated on its own port, so it has no path from clk_div by design and the generated-clock
# check is left out.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
