* a file of comments only holds no subcircuit
* .subckt ts33_inv_1 A Y VDDH VDDL VSS
