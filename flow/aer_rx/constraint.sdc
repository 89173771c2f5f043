# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS REQUESTS
# The pixel's requests bear no relation to clk and land on the first synchroniser stage, so the clocked
# input delay only keeps check_setup clean, and the bound below replaces the clock's check.
set_input_delay -clock clk 0.0 [get_ports {req_on_n req_off_n}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {req_on_n req_off_n}]
set_false_path -hold -from [get_ports {req_on_n req_off_n}]
