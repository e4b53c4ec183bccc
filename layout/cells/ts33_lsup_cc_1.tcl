# ts33_lsup_cc_1: X = A, cross-coupled up-shifter from VDDL levels to VDDH

set width [ts33::frame ts33_lsup_cc_1 16]

# input inverter on VDDL
ts33::lv_input_inverter

# XNA and XNAB as one row of four fingers, A gates left and AB gates right
ts33::device sg13_hv_nmos 4.695 1.98 w 2.8 l 0.45 nf 4

# output NMOS shares the last source of the pull-downs
ts33::rect hvndiff 6.49 0.58 7.37 1.58
ts33::rect poly 6.58 0.40 7.03 1.76
ts33::rect hvndc 7.14 0.65 7.30 1.51

# loads and output PMOS
ts33::device sg13_hv_pmos 1.675 4.97 w 0.30 l 2.0
ts33::device sg13_hv_pmos 1.675 6.45 w 0.30 l 2.0
ts33::device sg13_hv_pmos 6.80 5.82 w 2.0 l 0.40

# A: input gate down to a bridge under the A fingers, contact in the A column
ts33::rect poly 1.04 0.25 1.17 3.29
ts33::rect poly 1.04 0.25 4.505 0.42
ts33::rect poly 2.25 0.25 2.55 0.70
ts33::rect pc 2.32 0.47 2.48 0.63
ts33::rect m1 2.24 0.42 2.56 0.86

# AB: inverter drains to a strip over the AB fingers
ts33::rect m1 1.23 2.14 1.49 3.94
ts33::rect poly 1.21 3.64 1.51 3.94
ts33::rect pc 1.28 3.71 1.44 3.87
ts33::rect poly 1.21 3.76 6.165 3.94
ts33::rect poly 4.885 3.50 5.335 3.94
ts33::rect poly 5.715 3.50 6.165 3.94

# OUTB: drain column to the left load, strip to the output gates
ts33::rect m1 3.735 0.65 3.995 5.07
ts33::rect m1 0.85 4.87 3.995 5.07
ts33::rect poly 3.715 4.14 6.70 4.44
ts33::rect pc 3.785 4.21 3.945 4.37
ts33::rect poly 6.62 1.76 7.00 4.64

# OUTB to the upper load's gate
ts33::rect m1 0.85 4.87 1.11 5.78
ts33::rect poly 0.83 5.50 1.13 6.20
ts33::rect pc 0.90 5.57 1.06 5.73

# OUT: drain column to the upper load and the lower load's gate
ts33::rect m1 5.395 0.65 5.655 6.60
ts33::rect m1 2.27 6.30 5.655 6.60
ts33::rect m1 2.27 5.32 2.53 6.60
ts33::rect poly 2.25 5.25 2.55 5.60
ts33::rect pc 2.32 5.37 2.48 5.53

# source straps to VSS
ts33::rect m1 2.905 0.00 3.165 0.70
ts33::rect m1 4.565 0.00 4.825 0.70
ts33::rect m1 6.225 0.00 6.485 0.70

# source straps to VDDH
ts33::rect m1 0.355 4.89 0.615 7.34
ts33::rect m1 6.28 4.89 6.54 7.34

# output column joining both drains
ts33::rect m1 7.055 0.60 7.35 6.80

ts33::pin A m1 2.24 0.42 2.56 0.86 input
ts33::pin X m1 7.055 0.60 7.35 6.80 output
ts33::rail_pins
ts33::seal
