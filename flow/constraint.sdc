current_design trim_ctrl

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays
set_input_delay -max 1.0 -clock clk [get_ports start]
set_input_delay -min 0.0 -clock clk [get_ports start]
set_input_delay 0.0 -clock clk [get_ports {ring_div rst_n}]
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Only the wire from ring_div to the synchroniser's first stage is bounded, and it has no hold check,
# because ring_div has no phase relation to clk.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports ring_div]
set_false_path -hold -from [get_ports ring_div]

# rst_n is not timed, because it asserts asynchronously and reaches only the reset synchroniser,
# whose output is timed as recovery and removal.
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
