// two assigns that short the two inputs onto one net
module netlist_two_assigns (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire both;
  assign both = in;
  assign both = hv;
  ts33_lsup_cc_1 shift (.A(both), .X(out));
endmodule
