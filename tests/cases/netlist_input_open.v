// an inverter whose input is connected to nothing
module netlist_input_open (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_inv_1 invert (.A(), .Y(out));
endmodule
