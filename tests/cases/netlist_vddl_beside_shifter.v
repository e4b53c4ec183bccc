// a 1.2 V input on a shifter's A and, on the same net, on ts33_inv_1
module netlist_vddl_beside_shifter (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire shifted;
  ts33_lsup_cc_1 shift (.A(in), .X(shifted));
  ts33_inv_1 invert (.A(in), .Y(out));
endmodule
