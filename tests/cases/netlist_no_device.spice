* an inverter netlist whose subcircuit holds wiring capacitance and no device
.subckt ts33_inv_1 A Y VDDH VDDL VSS
C0 A VSS 0.5f
C1 Y VSS 0.8f
.ends ts33_inv_1
