set period 100.0
set io_delay 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# synchronous inputs and outputs
set synchronous_inputs [get_ports {rst_n test_en window_min[*] window_max[*]}]
set_input_delay $io_delay -clock clk $synchronous_inputs
set_input_transition 0.5 [all_inputs]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# en and trip come from the rail, unrelated to clk, and each is caught by a
# two-flop synchronizer (trip through its set flop), so no path from them is timed
set_false_path -from [get_ports {en trip}]
