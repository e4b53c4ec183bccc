# the two corners with the typical one renamed
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

[[corner]]
name = "slow_1p08V_3p0V_125C"
process = "ss"
vdd = 3.0
temp = 125
params = {vddl = 1.08}
