// an instance cut off before its closing parenthesis
module netlist_garbled (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_lsup_cc_1 shift (.A(in), .X(out)
endmodule
