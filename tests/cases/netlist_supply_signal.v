// the supply VDDL used as a signal on a shifter's input
module netlist_supply_signal (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_lsup_cc_1 shift (.A(VDDL), .X(out));
endmodule
