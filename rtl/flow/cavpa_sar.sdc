current_design cavpa_sar

# CLOCK
create_clock -name clk -period 50 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
set_input_delay -clock clk -max 10 [get_ports CMP]
set_input_delay -clock clk -min 1 [get_ports CMP]
set_output_delay -clock clk -max 10 [get_ports {CODE[*] DONE}]
set_output_delay -clock clk -min 0 [get_ports {CODE[*] DONE}]

# RESET
# RSTN clears the synchronizer at any time and its release is retimed by the two
# flops, so the port has no clocked arrival. Bound only its wire to their reset
# pins, and leave the synchronized reset to the normal recovery and removal checks.
set_max_delay 5 -ignore_clock_latency -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]
