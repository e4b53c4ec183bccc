# a signoff configuration whose second corner has no name
include = "signoff/ts33.limits.toml"

[library]
cells = ["ts33_inv_1"]

[[corner]]
name = "typ_1p2V_3p3V_25C"
lib = ["build/lib/ts33_typ_1p2V_3p3V_25C.lib"]

[[corner]]
lib = ["build/lib/ts33_slow_1p08V_3p0V_125C.lib"]
