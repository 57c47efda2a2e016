# Trim logic constraints

create_clock -name clk -period 125 [get_ports clk]

# Inputs and outputs at a fifth of the period. en is released asynchronously
# in use, which the logic tolerates, and is timed here as if clk launched it
# so that the reset tree still gets its recovery and removal checks.
set io_delay 25
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

# Kit buffers on both sides
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]
