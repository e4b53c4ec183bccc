// a constant 1 on a shifter's 1.2 V input
module netlist_one_on_a (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_lsup_cc_1 shift (.A(1'b1), .X(out));
endmodule
