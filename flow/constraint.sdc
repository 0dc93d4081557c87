# Droop logic constraints

current_design droop_logic

# Define the 250 MHz clock
create_clock -name clk -period 4.0 [get_ports clk]

# Model the surroundings
set read_address [get_ports {count_addr[*]}]
set async_inputs [get_ports {rst_n therm[*] test_en count_en bias_ok}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the read address
set_input_delay -clock clk -max 1.6 $read_address
set_input_delay -clock clk -min 0.2 $read_address

# count_addr is quasi-static: it is held for a clock before count_data is
# read, so the path into the read register is given two clocks.
set_multicycle_path -setup 2 -from $read_address
set_multicycle_path -hold 1 -from $read_address

# Bound the asynchronous inputs
set_input_delay -clock clk 0.0 $async_inputs

# therm, test_en, count_en, bias_ok and the release of rst_n enter two-flop
# synchronisers, so only their wire delay is bounded and hold is not checked.
set_max_delay -ignore_clock_latency 2.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# Budget the outputs
set_output_delay -clock clk -max 1.2 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
