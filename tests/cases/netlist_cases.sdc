# Surroundings of the netlist cases: in from the 1.2 V domain, hv from the 3.3 V domain
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in]
set_driving_cell -lib_cell ts33_inv_1 -pin Y [get_ports hv]
set_load 0.02 [all_outputs]
