// an output port that nothing drives
module netlist_output_undriven (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire inverted;
  ts33_inv_1 invert (.A(hv), .Y(inverted));
endmodule
