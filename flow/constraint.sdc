# fda_gain_control, timed at 50 MHz against the 20 MHz of the datasheet
create_clock -name clk -period 20 [get_ports clk]

# clock jitter and margin
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Inputs come from a standard-cell neighbour on the same clock. The edge is a buf_2 into about
# 20 fF at the slow corner, the latest arrival is a fifth of the period, and the earliest is
# a fast clock to Q with no wire.
set inputs [get_ports {gain_code[*] rst_n}]
set_input_transition 0.15 [all_inputs]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# The gain code and the reset are asynchronous by design and each reaches only its own synchroniser.
set_false_path -from [get_ports {gain_code[*]}]
set_false_path -from [get_ports rst_n]

# Outputs go to a standard-cell neighbour, which takes a fifth of the period for its wire and
# setup and whose hold is taken as zero. The load is a few gate inputs and a short route.
set outputs [all_outputs]
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs
