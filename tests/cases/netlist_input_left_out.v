// an inverter whose input is left out of the instance
module netlist_input_left_out (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_inv_1 invert (.Y(out));
endmodule
