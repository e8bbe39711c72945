current_design rx_logic

# The host's budgets count from the mean clock arrival at this block's registers once the tree is built.
source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk_div -period 4.0 [get_ports clk_div]
create_generated_clock -name clk_word -source [get_ports clk_div] -divide_by 2 [get_ports clk_word]

# clk_word rises 15.1 ps (deser bench, clock_skew_ps, fast) to 28.3 ps (slow) after clk_div at the ports.
# There is no path between the two ports inside the block, so the offset is given as source latency.
set_clock_latency -source -min 0.0151 [get_clocks clk_word]
set_clock_latency -source -max 0.0283 [get_clocks clk_word]

# The interpolator moves both clocks by one code (16 ps) a word.
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

set_input_transition 0.15 [get_ports {clk_div clk_word}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# LOADS AND DRIVES
set data_inputs [get_ports {rxd[*] rxe[*] psel penable pwrite paddr[*] pwdata[*]}]
set host_outputs [get_ports {prdata[*] pready lock code[*] state[*]}]
set analog_outputs [get_ports {th[*] si sq trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] cal hold fast}]

set_input_transition -max 0.53 $data_inputs
set_input_transition -min 0.11 $data_inputs
set_input_transition 0.53 [get_ports rst_n]
set_load 0.035 [all_outputs]

# DESERIALISER WORD
# rxd and rxe change 0.040 ns at the earliest (deser bench, rx_change_early_ns, fast) and 0.133 ns at the
# latest (rx_change_late_ns, slow) after clk_div rises at the port. The gearbox takes them on the falling edge.
set_input_delay -clock clk_div -min 0.040 [get_ports {rxd[*] rxe[*]}]
set_input_delay -clock clk_div -max 0.133 [get_ports {rxd[*] rxe[*]}]

# APB
# The host drives APB from sky130_fd_sc_hd__dfxtp_1 flops on clk_word into 35 fF. Clock to q is 0.925 ns at
# slow and 0.256 ns at fast (Liberty, 0.15 ns clock slew), 5% derated, plus 0.10 ns of wire late and none early.
set host [at_mean_arrival clk_word]
set_input_delay {*}$host -max 1.07 [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$host -min 0.24 [get_ports {psel penable pwrite paddr[*] pwdata[*]}]

# Status goes to the same kind of flop in the host. Setup is 0.321 ns at slow, 5% derated, plus 0.10 ns of
# wire. Its hold (-0.026 ns at fast, -0.102 ns at slow) is taken as zero.
set_output_delay {*}$host -max 0.44 $host_outputs
set_output_delay {*}$host -min 0.0 $host_outputs

# INTERPOLATOR, SAMPLERS AND OFFSET LOOP
# th, si and sq drive the interpolator's current switches with no register, and the trims and controls are
# static in use. All must settle within half a word of the clk_word edge at the port.
set_output_delay -clock clk_word -max 4.0 $analog_outputs
set_output_delay -clock clk_word -min 0.0 $analog_outputs

# RESET
# rst_n asserts at once and every register that it reaches is a synchroniser's, so it has no timed path. Its
# input delay is there only so that no input is left without one.
set_input_delay -clock clk_word 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
