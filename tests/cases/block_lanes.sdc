# Surroundings of block_lanes and block_fanout: 1.2 V inputs from the kit's cells
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in*]
set_load 0.02 [all_outputs]
