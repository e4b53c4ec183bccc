# a value that is not TOML
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p2V_3p3V_25C"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

[[corner]]
name = "slow_1p08V_3p0V_125C"
process = "ss"
vdd = 3.0
temp = 125 degrees
params = {vddl = 1.08}
