* Stacked pair: two off HV NMOS in series under an HV PMOS pull-up, A low leaves the stack's middle node floating
.subckt stacked_pair A Y VDDH VDDL VSS
X0 Y A mid VSS sg13_hv_nmos w=1u l=0.45u
X1 mid A VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 Y A VDDH VDDH sg13_hv_pmos w=2u l=0.4u
.ends stacked_pair
