# Surroundings of ts33_block at the slow corner, against which the flow repairs to the Liberty's limits
# in: 1.2 V inputs, driven by the kit's 1.2 V cells
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in*]
# iso: a 3.3 V input, driven by a ts33 cell
set_driving_cell -lib_cell ts33_inv_1 -pin Y [get_ports iso]
# out: each drives a 3.3 V input and its wire outside the block
set_load 0.02 [all_outputs]
