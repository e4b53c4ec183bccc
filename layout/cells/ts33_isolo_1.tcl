# ts33_isolo_1: X = A & !ISO, up-shifter whose output is held low while ISO is high

set width [ts33::frame ts33_isolo_1 26]

# input inverter on VDDL
ts33::lv_input_inverter

# XNAB, XNISO and the XNA over XNISOB stack on one diffusion
ts33::rect hvndiff 2.885 0.63 4.845 3.43
ts33::rect hvndiff 4.845 2.93 5.435 3.43
ts33::rect hvndiff 5.435 0.63 9.055 3.43
foreach x {2.955 3.785 4.615 5.505 6.335 7.995 8.825} {
    ts33::rect hvndc $x 0.70 [expr {$x + 0.16}] 3.36
}
ts33::rect hvndc 7.165 0.83 7.325 3.36

# ISO inverter and NOR pull-downs, XISOBN on the narrow end
ts33::rect hvndiff 9.35 3.08 10.21 3.58
ts33::rect hvndiff 10.21 2.58 12.17 3.58
ts33::rect hvndc 9.42 3.15 9.58 3.51
foreach x {10.28 11.11 11.94} {
    ts33::rect hvndc $x 2.65 [expr {$x + 0.16}] 3.51
}

# ISO inverter and NOR pull-ups, XISOBP on the narrow end, XP left open
ts33::rect hvpdiff 9.35 4.82 10.16 5.82
ts33::rect hvpdiff 10.16 4.82 12.145 6.82
ts33::rect hvpdc 9.42 4.89 9.58 5.75
ts33::rect hvpdc 10.23 4.89 10.39 6.75
ts33::rect hvpdc 11.915 4.89 12.075 6.75

# cross-coupled loads
ts33::device sg13_hv_pmos 1.675 4.97 w 0.30 l 2.0
ts33::device sg13_hv_pmos 1.675 6.45 w 0.30 l 2.0

# A to the LV inverter and NA
ts33::rect poly 1.04 0.10 1.17 3.29
ts33::rect poly 1.04 0.10 7.885 0.27
ts33::rect poly 6.605 0.10 7.055 3.61
ts33::rect poly 7.435 0.10 7.885 3.61
ts33::rect poly 2.25 0.10 2.55 0.70
ts33::rect pc 2.32 0.47 2.48 0.63
ts33::rect m1 2.24 0.42 2.56 0.86

# ISO to the ISO inverter, NISO and the NOR
ts33::rect poly 4.915 2.75 5.365 4.64
ts33::rect poly 4.915 4.45 11.00 4.64
ts33::rect poly 9.69 2.90 10.14 4.64
ts33::rect poly 10.55 2.40 11.00 4.64
ts33::rect poly 9.69 4.64 10.09 6.00
ts33::rect poly 10.50 4.64 10.90 7.00
ts33::rect poly 8.49 4.40 8.79 4.70
ts33::rect pc 8.56 4.47 8.72 4.63
ts33::rect m1 8.48 4.42 8.80 5.00

# AB: inverter drains to a strip over the NAB gates
ts33::rect m1 1.23 2.14 1.49 4.01
ts33::rect poly 1.21 3.73 1.51 4.03
ts33::rect pc 1.28 3.80 1.44 3.96
ts33::rect poly 1.21 3.79 4.505 3.97
ts33::rect poly 3.225 0.45 3.675 3.97
ts33::rect poly 4.055 0.45 4.505 3.97

# ISOB: NISOB gates over the stack to the inverter drains
ts33::rect poly 5.775 0.45 6.225 3.97
ts33::rect poly 8.265 0.45 8.715 3.97
ts33::rect poly 5.775 3.79 9.51 3.97
ts33::rect poly 9.21 3.73 9.51 4.03
ts33::rect pc 9.28 3.80 9.44 3.96
ts33::rect m1 9.23 3.75 9.63 4.01
ts33::rect m1 9.37 3.10 9.63 5.80

# MID: strap under the OUTB column
ts33::rect m1 6.285 0.44 6.545 3.41
ts33::rect m1 7.945 0.44 8.205 3.41
ts33::rect m1 6.285 0.44 8.205 0.60

# OUT: NAB and NISO drains to the lower load and the upper load's gate
ts33::rect m1 2.905 0.65 3.165 5.07
ts33::rect m1 4.565 0.65 4.825 5.07
ts33::rect m1 0.85 4.87 4.825 5.07
ts33::rect m1 0.85 4.87 1.11 5.78
ts33::rect poly 0.83 5.50 1.13 6.20
ts33::rect pc 0.90 5.57 1.06 5.73

# OUTB: stack drain to the upper load and the lower load's gate
ts33::rect m1 7.115 0.78 7.375 6.96
ts33::rect m1 2.27 6.30 7.375 6.60
ts33::rect m1 2.27 5.32 2.53 6.60
ts33::rect poly 2.25 5.25 2.55 5.60
ts33::rect pc 2.32 5.37 2.48 5.53

# OUTB to the NOR gates
# OUTB runs in poly along the top edge, above the PMOS, because the ISO and ISOB tracks fill the
# gap between the bands.
ts33::rect poly 7.095 6.68 7.395 7.38
ts33::rect pc 7.165 6.75 7.325 6.91
ts33::rect poly 7.095 7.18 11.805 7.38
ts33::rect poly 11.38 2.40 11.83 4.64
ts33::rect poly 11.405 4.64 11.805 7.38

# X: NOR drains
ts33::rect m1 11.06 2.60 11.32 4.31
ts33::rect m1 11.06 4.05 12.16 4.31
ts33::rect m1 11.84 4.05 12.16 6.80

# source straps to VSS
foreach x {3.735 5.455 8.775} {
    ts33::rect m1 $x 0.00 [expr {$x + 0.26}] 3.41
}
ts33::rect m1 10.23 0.00 10.49 3.56
ts33::rect m1 11.89 0.00 12.15 3.56

# source straps to VDDH
ts33::rect m1 0.355 4.89 0.615 7.34
ts33::rect m1 10.18 4.84 10.44 7.34

ts33::pin A m1 2.24 0.42 2.56 0.86 input
ts33::pin ISO m1 8.48 4.42 8.80 5.00 input
ts33::pin X m1 11.84 4.05 12.16 6.80 output
ts33::rail_pins
ts33::seal
