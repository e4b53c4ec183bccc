* an inverter netlist with a line the reader does not know
.subckt ts33_inv_1 A Y VDDH VDDL VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDDH VDDH sg13_hv_pmos w=2u l=0.4u
Q3 Y A VSS npn13G2
.ends ts33_inv_1
