// two inverter outputs on one net
module netlist_two_outputs (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire both;
  ts33_inv_1 first (.A(hv), .Y(both));
  ts33_inv_1 second (.A(hv), .Y(both));
  ts33_inv_1 invert (.A(both), .Y(out));
endmodule
