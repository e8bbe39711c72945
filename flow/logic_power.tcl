# VECTORLESS, AS IN THE FLOW
# The flow's own script reads the routed block and writes its typical report, so both figures come from one
# session with the same parasitics and constraints.
set ::env(FLOW_CORNER) typical
set ::env(FLOW_REPORT) $::env(POWER_VECTORLESS_REPORT)
source $::env(KLARIT_ROOT)/flow/sta.tcl

# FLOP CENSUS
# A flop is quiet when its output has no transitions, whichever way the activity was found. Flops are counted
# by the block that their names keep from the RTL.
set flops [get_cells -filter "ref_name =~ sky130_fd_sc_hd__df*" *]
set flop_outputs [get_pins -of_objects $flops -filter "direction == output"]

proc write_census {report} {
  set quiet 0
  set blocks [dict create]
  foreach pin $::flop_outputs {
    set block [lindex [split [get_full_name $pin] .] 0]
    if {[string first / $block] >= 0} {
      set block top
    }
    dict incr blocks "$block flops"
    dict incr blocks "$block quiet" 0
    if {[lindex [get_property $pin activity] 0] == 0} {
      incr quiet
      dict incr blocks "$block quiet"
    }
  }
  set channel [open $report a]
  foreach block [lsort -unique [lmap key [dict keys $blocks] {lindex $key 0}]] {
    puts $channel "block $block flops [dict get $blocks "$block flops"] quiet [dict get $blocks "$block quiet"]"
  }
  puts $channel "flops [llength $::flop_outputs] quiet $quiet"
  close $channel
}

write_census $::env(POWER_VECTORLESS_REPORT)

# SIMULATED ACTIVITY
# Every pin of the netlist's cells is in the dump. The clock nets keep the SDC's clocks, which the dump's
# clock pins are checked against.
set report $::env(POWER_REPORT)
set channel [open $report w]
puts $channel "corner typical"
puts $channel "liberty $::env(FLOW_LIBERTY)"
puts $channel "activity vcd $::env(POWER_VCD) scope $::env(POWER_SCOPE)"
close $channel

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation >> $report

write_census $report
report_power -digits 4 >> $report

# SIMULATED FLOPS, PROPAGATED GATES
# The functional models switch every gate at most once an edge, so the dump holds no glitches. The same flop
# outputs and ports with every gate pin left to the tool's propagation show how far the logic's figure moves.
set report $::env(POWER_PROPAGATED_REPORT)
set channel [open $report w]
puts $channel "corner typical"
puts $channel "liberty $::env(FLOW_LIBERTY)"
puts $channel "activity vcd $::env(POWER_VCD) scope $::env(POWER_SCOPE) flops"
close $channel

set kept [dict create]
foreach pin $flop_outputs {
  dict set kept [get_full_name $pin] 1
}
set gate_pins {}
foreach pin [get_pins -of_objects [get_cells *]] {
  if {![dict exists $kept [get_full_name $pin]]} {
    lappend gate_pins $pin
  }
}
unset_power_activity -pins $gate_pins
report_activity_annotation >> $report
write_census $report
report_power -digits 4 >> $report
