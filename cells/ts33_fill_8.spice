* ts33_fill_8: filler of 8 sites, rails and wells only
.subckt ts33_fill_8 VDDH VDDL VSS
.ends
