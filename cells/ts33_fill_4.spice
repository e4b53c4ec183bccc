* ts33_fill_4: filler of 4 sites, rails and wells only
.subckt ts33_fill_4 VDDH VDDL VSS
.ends
