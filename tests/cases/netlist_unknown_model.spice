* an inverter netlist whose NMOS names a model of no kit on this machine
.subckt ts33_inv_1 A Y VDDH VDDL VSS
X0 Y A VSS VSS nokit_nmos w=1u l=0.45u
X1 Y A VDDH VDDH sg13_hv_pmos w=2u l=0.4u
.ends ts33_inv_1
