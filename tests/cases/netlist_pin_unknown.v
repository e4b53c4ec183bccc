// an instance pin name that the cell does not have
module netlist_pin_unknown (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_inv_1 invert (.IN(hv), .Y(out));
endmodule
