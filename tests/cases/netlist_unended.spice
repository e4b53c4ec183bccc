* an inverter netlist cut off before .ends
.subckt ts33_inv_1 A Y VDDH VDDL VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
