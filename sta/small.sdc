# CLOCK
# The clock reaches the flops and the isolation latch through the always-on buffer and inverter.
create_clock -name clk -period 10.0 [get_ports clk]
set_propagated_clock [all_clocks]

# BOUNDARY
set inputs [get_ports {rst_n load sel a[*] b[*] sleep}]
set_input_delay -clock clk 2.0 $inputs
set_input_transition 0.1 [all_inputs]
set_output_delay -clock clk 2.0 [all_outputs]
set_load 0.01 [all_outputs]

# ISOLATION ENABLE
# sleep reaches isobufsrc_4 SLEEP early and at the slowest transition of its grid, and the clamped output drives its
# lightest load, so that the hold check at less times SLEEP->X where ageing moves its fall through zero.
set_input_delay -clock clk 0.2 [get_ports sleep]
set_input_transition 1.5 [get_ports sleep]
set_load 0.0005 [get_ports less]
