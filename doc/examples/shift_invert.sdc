# ports of shift_invert against a virtual 100 MHz clock
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports a]
set_output_delay 0 -clock virtual [get_ports y]
set_input_transition 0.1 [get_ports a]
set_load 0.01 [get_ports y]
