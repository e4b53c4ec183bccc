* ts33_fill_1: filler of 1 site, rails and wells only
.subckt ts33_fill_1 VDDH VDDL VSS
.ends
