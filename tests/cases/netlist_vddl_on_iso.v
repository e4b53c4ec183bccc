// a 1.2 V input on ISO of the isolation cell
module netlist_vddl_on_iso (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_isolo_1 clamp (.A(in), .ISO(in), .X(out));
endmodule
