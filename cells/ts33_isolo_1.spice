* ts33_isolo_1: low-clamp isolation up-shifter, X = A & !ISO
.subckt ts33_isolo_1 A ISO X VDDH VDDL VSS

* input inverter on VDDL
XABN AB A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XABP AB A VDDL VDDL sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1

* ISO inverter on VDDH
XISOBN ISOB ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XISOBP ISOB ISO VDDH VDDH sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1

* shifter core, sized as in ts33_lsup_cc_1
* NISOB sits between NA and VSS, not between OUTB and NA, so that OUTB does not have to charge MID
* through it each time A falls. NISO forces the latch to its A-low state while ISO is high, and NISOB
* keeps NA from fighting it.
XNA OUTB A MID VSS sg13_hv_nmos w=5.6u l=0.45u ng=2 m=1
XNISOB MID ISOB VSS VSS sg13_hv_nmos w=5.6u l=0.45u ng=2 m=1
XNAB OUT AB VSS VSS sg13_hv_nmos w=5.6u l=0.45u ng=2 m=1
XNISO OUT ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XPOUTB OUTB OUT VDDH VDDH sg13_hv_pmos w=0.30u l=2.0u ng=1 m=1
XPOUT OUT OUTB VDDH VDDH sg13_hv_pmos w=0.30u l=2.0u ng=1 m=1

* clamp NOR, X = !(OUTB | ISO)
XXNOUTB X OUTB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XXNISO X ISO VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XXPISO XP ISO VDDH VDDH sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
XXPOUTB X OUTB XP VDDH sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
.ends
