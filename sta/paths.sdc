# BOUNDARY
# The paths of paths.v start and end on ports of a virtual clock, so that setup and hold are checked at out.
create_clock -name virtual -period 10.0
set_input_delay -clock virtual 0.0 [all_inputs]
set_output_delay -clock virtual 0.0 [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
