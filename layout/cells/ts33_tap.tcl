# ts33_tap: substrate tie on VSS, NWell tie on VDDH, row end cap

set width [ts33::frame ts33_tap 4]

# substrate tie in the PWell band
ts33::rect hvpsd 0.31 0.31 1.61 0.71
ts33::rect hvpsc 0.38 0.43 1.54 0.59
ts33::rect m1 0.31 0.22 1.61 0.71

# NWell tie, 0.62 inside the band on every side
ts33::rect hvnsd 0.62 5.00 1.30 6.50
ts33::rect hvnsc 0.69 5.07 1.23 6.43
ts33::rect m1 0.62 5.00 1.30 7.34

ts33::rail_pins
ts33::seal "CORE WELLTAP"
