// a 3.3 V input port straight into a shifter's 1.2 V input
module netlist_port_on_a (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  ts33_lsup_cc_1 shift (.A(hv), .X(out));
endmodule
