# Stages that several ts33 cells share

# LV input inverter on VDDL, making AB from A, in the lower left corner: the LV
# island and window, both devices, the island's tie, VDDL up to the Metal2 rail
# through a Via1, the NMOS source to VSS and the two drains joined at y = 2.40.
# The cell wires A to the shared gate (x = 1.04 to 1.17) and takes AB on from
# the Metal1 at x = 1.23 to 1.49.
proc ts33::lv_input_inverter {} {
    lv_island 0.39 2.265
    lv_window 0.43 0.86 2.30 3.50
    device sg13_lv_pmos 1.105 1.56 w 0.70 l 0.13
    device sg13_lv_nmos 1.105 2.91 w 0.40 l 0.13

    # island tie
    rect nsd 1.725 1.21 2.025 1.91
    rect nsc 1.795 1.28 1.955 1.84

    # VDDL: PMOS source and island tie up to the rail
    rect m1 1.23 1.28 2.01 1.84
    rect m1 1.75 1.28 2.01 3.96
    rect via1 1.78 3.68 1.98 3.88

    # NMOS source to VSS
    rect m1 0.31 0.00 0.53 3.04
    rect m1 0.31 2.78 0.98 3.04

    # drains joined
    rect m1 0.72 1.28 0.98 2.40
    rect m1 0.72 2.14 1.49 2.40
}
