# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# BOUNDARY
set inputs [get_ports {rst_n load sel a[*] b[*]}]
set_input_delay -clock clk 2.0 $inputs
set_input_transition 0.1 [all_inputs]
set_output_delay -clock clk 2.0 [all_outputs]
set_load 0.01 [all_outputs]
