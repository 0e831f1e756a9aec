# Constraints of any block

# Time every path from port to port on a virtual clock
create_clock -name virtual -period 5.0
set_input_delay 0.0 -clock virtual [all_inputs]
set_output_delay 0.0 -clock virtual [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
