# Surroundings of block_iso_wide where the driver of iso takes at most 5 fF, less than any pair's input
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in*]
set_driving_cell -lib_cell ts33_inv_1 -pin Y [get_ports iso]
set_max_capacitance 0.005 [get_ports iso]
set_load 0.02 [all_outputs]
