* a subcircuit of another cell's name
.subckt ts33_inv_9 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
