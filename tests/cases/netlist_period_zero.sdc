# a clock of period 0
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in]
set_driving_cell -lib_cell ts33_inv_1 -pin Y [get_ports hv]
set_load 0.02 [all_outputs]
create_clock -name clock -period 0
