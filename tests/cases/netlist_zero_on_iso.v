// a constant 0 on the isolation cell's ISO
module netlist_zero_on_iso (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_isolo_1 clamp (.A(in), .ISO(1'b0), .X(out));
endmodule
