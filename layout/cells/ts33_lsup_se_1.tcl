# ts33_lsup_se_1: X = A, single-ended up-shifter from VDDL levels to VDDH

set width [ts33::frame ts33_lsup_se_1 19]

# input stage
ts33::device sg13_hv_nmos 0.96 1.40 w 2.0 l 0.45
ts33::device sg13_hv_pmos 3.93 6.79 w 0.3 l 6.5

# output stage
ts33::device sg13_hv_nmos 2.60 2.15 w 0.5 l 0.45
ts33::device sg13_hv_pmos 2.60 5.12 w 0.6 l 0.40

# buffer
ts33::device sg13_hv_nmos 4.50 2.15 w 0.5 l 0.45
ts33::device sg13_hv_pmos 4.50 5.60 w 1.0 l 0.40
ts33::device sg13_hv_nmos 8.10 1.90 w 1.0 l 0.45
ts33::device sg13_hv_pmos 8.10 5.94 w 2.0 l 0.40

# P1 and BP2 share one source diffusion
ts33::rect hvpdiff 7.52 6.64 7.56 6.94

# input contact in the A column
ts33::rect poly 0.735 2.58 1.185 2.77
ts33::rect pc 0.88 2.54 1.04 2.70
ts33::rect m1 0.815 2.49 1.105 2.81

# gate of P1 down to VSS, clear of every diffusion
ts33::rect poly 1.595 0.09 1.895 6.50
ts33::rect pc 1.665 0.16 1.825 0.32

# source straps to VSS
ts33::rect m1 1.245 0.00 2.315 0.40
ts33::rect m1 1.245 0.40 1.505 0.47
ts33::rect m1 2.055 0.40 2.315 1.97
ts33::rect m1 3.955 0.00 4.215 1.97
ts33::rect m1 7.555 0.00 7.815 1.47

# source straps to VDDH
ts33::rect m1 2.08 5.35 2.34 7.34
ts33::rect m1 3.98 6.03 4.24 7.34
ts33::rect m1 7.24 6.71 7.84 7.34

# OUTB column from N1 up to P1
ts33::rect m1 0.36 0.47 0.635 6.87
ts33::rect m1 0.36 2.99 2.68 3.25

# OUTB to the gate of N2
ts33::rect poly 2.375 2.58 2.825 3.27
ts33::rect pc 2.52 3.04 2.68 3.20

# OUTB to the gate of P2
ts33::rect poly 2.40 3.45 2.80 4.64
ts33::rect pc 2.52 3.52 2.68 3.68
ts33::rect m1 2.52 3.25 2.68 3.73

# OUT column, across to the buffer's first gate
ts33::rect m1 2.86 1.97 3.145 5.35
ts33::rect m1 2.86 3.42 4.58 3.68
ts33::rect poly 4.275 2.58 4.725 4.92
ts33::rect pc 4.42 3.47 4.58 3.63

# XB column, across to the buffer's second gate
ts33::rect m1 4.76 1.97 5.045 6.03
ts33::rect m1 4.76 3.42 8.18 3.68
ts33::rect poly 7.875 2.58 8.325 4.76
ts33::rect pc 8.02 3.47 8.18 3.63

# X column joining both drains
ts33::rect m1 8.36 1.47 8.785 6.87

ts33::pin A m1 0.815 2.49 1.105 2.81 input
ts33::pin X m1 8.36 1.47 8.785 6.87 output
ts33::rail_pins
ts33::seal
