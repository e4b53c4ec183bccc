// ts33_inv_1's 3.3 V output on a shifter's 1.2 V input
module netlist_inv_on_a (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire inverted;
  ts33_inv_1 invert (.A(hv), .Y(inverted));
  ts33_lsup_se_1 shift (.A(inverted), .X(out));
endmodule
