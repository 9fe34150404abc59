current_design qualify

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# clk_q is clk passed whole by the gating cell
create_generated_clock -name clk_q -source [get_ports clk] -divide_by 1 [get_ports clk_q]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk sig pd}]
set_load 0.01 [get_ports {clk_ok clk_q down}]
set_max_transition 1.0 [current_design]

# sig and pd are asynchronous to clk and reach only clear pins, whose release
# the synchronisers retime, so their delay is bounded and their hold is not checked
set_input_delay 0.0 -clock clk [get_ports {sig pd}]
set_max_delay -ignore_clock_latency 1.5 -from [get_ports {sig pd}]
set_false_path -hold -from [get_ports {sig pd}]

# clk_ok and down are read by the analog blocks and the chip, not by clk, so
# their delay from the register is bounded instead of timed against an edge
set_max_delay -ignore_clock_latency 1.5 -to [get_ports {clk_ok down}]
