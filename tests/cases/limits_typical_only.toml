# only the typical corner
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p2V_3p3V_25C"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

