* ts33_lsup_se_1: single-ended up-shifter, X = A
.subckt ts33_lsup_se_1 A X VDDH VDDL VSS
* input stage
* P1 is always on and long, which holds the VDDH current below 10 uA while A is high.
XN1 OUTB A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP1 OUTB VSS VDDH VDDH sg13_hv_pmos w=0.3u l=6.5u ng=1 m=1

* output stage
XN2 OUT OUTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XP2 OUT OUTB VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1

* buffer
XBN1 XB OUT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XBP1 XB OUT VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XBN2 X XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XBP2 X XB VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends
