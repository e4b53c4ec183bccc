# Surroundings of block_lanes with each output loaded past ts33_inv_2's max_capacitance
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in*]
set_load 0.5 [all_outputs]
