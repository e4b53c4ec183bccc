* a helper subcircuit beside the cell
.subckt ts33_inv_1 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends
.subckt ts33_inv_1_pull Y VDDH
XMP Y VSS VDDH VDDH sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
.ends
