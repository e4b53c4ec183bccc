* a model that the kit does not have
.subckt ts33_inv_1 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nfet w=1.0u l=0.45u ng=1 m=1
.ends
