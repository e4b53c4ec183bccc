// a 1.2 V input straight into ts33_inv_1, with no up-shifter
module netlist_vddl_on_inv (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_inv_1 invert (.A(in), .Y(out));
endmodule
