* ts33_lsup_cc_1: cross-coupled up-shifter, X = A
.subckt ts33_lsup_cc_1 A X VDDH VDDL VSS

* input inverter on VDDL
XABN AB A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XABP AB A VDDL VDDL sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1

* The pull-downs see only VDDL on their gates and must overpower loads whose gates swing to VDDH,
* so they are wide and the loads narrow and long (hardest at ss, -40 C, VDDH 3.6 V).
XNA OUTB A VSS VSS sg13_hv_nmos w=5.6u l=0.45u ng=2 m=1
XNAB OUT AB VSS VSS sg13_hv_nmos w=5.6u l=0.45u ng=2 m=1
XPOUTB OUTB OUT VDDH VDDH sg13_hv_pmos w=0.30u l=2.0u ng=1 m=1
XPOUT OUT OUTB VDDH VDDH sg13_hv_pmos w=0.30u l=2.0u ng=1 m=1

* output inverter from OUTB
XXN X OUTB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XXP X OUTB VDDH VDDH sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
.ends
