* every device kind, spacing, case and comment that the generator must read
.SUBCKT ts33_inv_1 A Y VDDH VDDL VSS

* thick oxide
XN1   Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XP1	Y A VDDH VDDH sg13_hv_pmos w=2u l=0.4u

* thin oxide, two in parallel
xn2 Y A VSS VSS sg13_lv_nmos l=0.13u w=0.4u m=2
XP2 Y A VDDL VDDL sg13_lv_pmos w=7e-7 l=1.3e-7 ng=2
.ends ts33_inv_1
