// a kit 1.2 V inverter among ts33 cells
module netlist_kit_cell (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire inverted;
  sg13g2_inv_1 kit (.A(in), .Y(inverted));
  ts33_lsup_cc_1 shift (.A(inverted), .X(out));
endmodule
