# ts33_inv_2: Y = !A, two fingers a device, HV devices on VDDH

set width [ts33::frame ts33_inv_2 6]
set centre_x 1.44

# devices, w per finger
ts33::device sg13_hv_nmos $centre_x 1.10 w 1.0 l 0.45 nf 2
ts33::device sg13_hv_pmos $centre_x 5.82 w 2.0 l 0.40 nf 2

# gates on the PMOS finger pitch, joined to the input contact in the A column
ts33::rect poly 0.85 1.60 1.25 4.64
ts33::rect poly 1.63 1.60 2.03 4.64
ts33::rect poly 0.33 2.25 2.03 2.55
ts33::rect pc 0.40 2.32 0.56 2.48
ts33::rect m1 0.31 2.10 0.65 2.70

# source straps to the rails
ts33::rect m1 0.48 0.22 0.74 0.70
ts33::rect m1 2.14 0.22 2.40 0.70
ts33::rect m1 0.53 4.85 0.79 7.34
ts33::rect m1 2.09 4.85 2.35 7.34

# output column joining both drains
ts33::rect m1 1.29 0.67 1.59 6.75

ts33::pin A m1 0.31 2.10 0.65 2.70 input
ts33::pin Y m1 1.29 0.67 1.59 6.75 output
ts33::rail_pins
ts33::seal
