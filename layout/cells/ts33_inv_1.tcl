# ts33_inv_1: Y = !A, HV devices on VDDH

set width [ts33::frame ts33_inv_1 4]
set gate_x 1.025

# devices
ts33::device sg13_hv_nmos $gate_x 1.10 w 1.0 l 0.45
ts33::device sg13_hv_pmos $gate_x 5.82 w 2.0 l 0.40

# gate, with the input contact in the A column
ts33::rect poly 0.80 1.60 1.25 4.64
ts33::rect poly 0.33 2.25 0.80 2.55
ts33::rect pc 0.40 2.32 0.56 2.48
ts33::rect m1 0.31 2.10 0.65 2.70

# source straps to the rails
ts33::rect m1 0.53 0.22 0.69 0.70
ts33::rect m1 0.555 4.85 0.715 7.34

# output column joining both drains
ts33::rect m1 1.29 0.67 1.59 6.75

ts33::pin A m1 0.31 2.10 0.65 2.70 input
ts33::pin Y m1 1.29 0.67 1.59 6.75 output
ts33::rail_pins
ts33::seal
