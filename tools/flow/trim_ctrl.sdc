# Trim controller constraints
current_design trim_ctrl

# p2 from clkgen, 4 MHz
set clk_period 250.0
create_clock -name p2 -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks p2]
set_clock_uncertainty -hold 0.05 [get_clocks p2]

# 5% derate on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load of the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# The slicer decides at the start of p1, at most 55% of the period and the
# phase gap after the p2 edge, and holds dec until the next p1. The late
# bound leaves about 30 ns for the decision.
set_input_delay -clock p2 -max [expr {0.7 * $clk_period}] [get_ports dec]
set_input_delay -clock p2 -min [expr {0.4 * $clk_period}] [get_ports dec]

# rst_n comes from outside, asynchronous to p2. Its release must reach every
# register within 5 ns (2% of the period), so that a release near a p2 edge
# rarely splits the registers, and its removal check is dropped.
set_input_delay -clock p2 0 [get_ports rst_n]
set_max_delay 5 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# The trim DAC must settle before the earliest p1 edge, at 45% of the period
set_output_delay -clock p2 -max [expr {0.6 * $clk_period}] [all_outputs]
set_output_delay -clock p2 -min 0 [all_outputs]
