* ts33_inv_2: Y = !A on VDDH, two fingers a device
.subckt ts33_inv_2 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
XMP Y A VDDH VDDH sg13_hv_pmos w=4.0u l=0.40u ng=2 m=1
.ends
