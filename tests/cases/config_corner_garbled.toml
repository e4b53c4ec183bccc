# a signoff configuration whose corner name is not a string
include = "signoff/ts33.limits.toml"

[[corner]]
name = typ_1p2V_3p3V_25C
lib = ["build/lib/ts33_typ_1p2V_3p3V_25C.lib"]
