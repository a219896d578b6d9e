# Decoder constraints

# Reference clock
create_clock -name clk -period 10.0 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Code inputs
# The timer launches code and range on the rising edge. The maximum allows 2.0 ns for
# its clock-to-output delay and wiring at the slow corner, and 0.5 ns because the falling
# edge comes that much early at 45 % duty. The duty is kept out of the clock waveform,
# because the flow redefines the clock at global routing and drops the waveform.
set code_inputs [get_ports {code[*] range}]
set_input_delay -clock clk -max 2.5 $code_inputs
set_input_delay -clock clk -min 0.3 $code_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Asynchronous reset
# Bound the release of rst_n from the pin to every register to one low half-period,
# because it has no clock to time it against. An asynchronous release has no edge to
# hold against either, so its hold check is dropped.
set_max_delay 4.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Decoder outputs
# The outputs must settle 3.0 ns after the falling edge, which is 7.0 ns before the next.
# They only have to hold until that falling edge, so the hold requirement is zero.
set_output_delay -clock clk -clock_fall -max 7.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# Output loads
set_load 0.015 [all_outputs]
set_load 0.090 [get_ports {wide wide_n}]
