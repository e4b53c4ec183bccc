* ts33_tap: substrate tie to VSS and NWell tie to VDDH, no devices
.subckt ts33_tap VDDH VDDL VSS
.ends
