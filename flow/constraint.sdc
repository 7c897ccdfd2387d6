# Trim sequencer constraints

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Tester drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate
set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# Tester inputs
# The tester launches start and the release of reset_n from the clock edge at the pin.
set synchronous_inputs [get_ports {start reset_n}]
set_input_delay -clock clk -max 3.0 $synchronous_inputs
set_input_delay -clock clk -min 0.5 $synchronous_inputs

# Tester outputs
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Handshake inputs
# strobe is asynchronous and reaches the first synchroniser stage alone, so its delay is bounded without a hold check.
set_input_delay -clock clk 0.0 [get_ports strobe]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports strobe]
set_false_path -hold -from [get_ports strobe]

# power is stable while strobe is high and is captured only once strobe has passed the synchroniser, so one period bounds it.
set_input_delay -clock clk 0.0 [get_ports {power[*]}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {power[*]}]
set_false_path -hold -from [get_ports {power[*]}]
