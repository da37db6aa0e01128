# nevbuf_seq timing constraints

set clk_period 62.5

# Clock, 16 MHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the strap and the outputs against the clock
set_input_delay -clock clk [expr {0.2 * $clk_period}] [get_ports {count[*]}]
set_output_delay -clock clk [expr {0.2 * $clk_period}] [all_outputs]

# Bound rst_n from the pin and drop its removal check.
# The two-flop synchroniser takes its release at any time, so only the
# assertion path needs a bound.
set_max_delay -ignore_clock_latency 5 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
