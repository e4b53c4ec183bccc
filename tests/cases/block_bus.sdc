# Surroundings of block_bus: 1.2 V inputs from the kit's cells, iso from a ts33 inverter
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in*]
set_driving_cell -lib_cell ts33_inv_1 -pin Y [get_ports iso]
set_load 0.02 [all_outputs]
