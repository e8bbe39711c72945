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

# POWER AT THE TYPICAL CORNER
# Vectorless. Every rxd and rxe bit is random data, which toggles half the time at each 4 ns load (0.5 a load,
# 0.125 per ns). The density is given in place of an activity, because OpenSTA scales an activity by the
# shortest clock period whatever clock is named. APB is idle at zero and rst_n is held high.
# The propagation never starts registers that only feed themselves (loop filter, timers, sequencer) and
# overcounts the adder trees of the ones counts, so the total can be off either way.
if {$::env(FLOW_CORNER) eq "typical"} {
  set_power_activity -input_ports {rxd[*] rxe[*]} -density 0.125 -duty 0.5
  set_power_activity -input_ports {psel penable pwrite paddr[*] pwdata[*]} -density 0 -duty 0
  set_power_activity -input_ports rst_n -density 0 -duty 1

  # Tie cells are seeded like unnamed inputs, at 0.1 a clock period, unless they are given their constants.
  set ties [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__conb_1" *]
  if {[llength $ties] > 0} {
    set_power_activity -pins [get_pins -of_objects $ties -filter "lib_pin_name == HI"] -density 0 -duty 1
    set_power_activity -pins [get_pins -of_objects $ties -filter "lib_pin_name == LO"] -density 0 -duty 0
  }
  set_power_activity -input -density 0

  set channel [open $report a]
  puts $channel "activity rxd rxe 0.125 per ns, duty 0.5"
  puts $channel "activity psel penable pwrite paddr pwdata rst_n 0"
  close $channel
  report_power -digits 4 >> $report
} else {
  # TIMING
  report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew cap input_pins} >> $report
  report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew cap input_pins} >> $report
  # clk_word is generated on its own port, so it has no path from clk_div by design and the generated-clock
  # check is left out.
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops >> $report
  report_worst_slack -max -digits 4 >> $report
  report_worst_slack -min -digits 4 >> $report
}
