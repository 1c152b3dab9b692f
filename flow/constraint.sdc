# Sequencer constraints, 4 MHz test clock
current_design helvane_seq

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# cmp returns from the comparator well inside the clock after strobe.
set_input_delay -clock clk -max 50.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]
set_output_delay -clock clk -max 50.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Tester lines asynchronous to clk
# start enters a two-flop synchroniser, and rst_n and test_en only clear
# flops, so each keeps a 20 ns bound and has no hold check.
set async_inputs [get_ports {start rst_n test_en}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
