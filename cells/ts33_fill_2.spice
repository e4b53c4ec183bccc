* ts33_fill_2: filler of 2 sites, rails and wells only
.subckt ts33_fill_2 VDDH VDDL VSS
.ends
