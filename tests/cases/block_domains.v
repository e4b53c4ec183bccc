// A 3.3 V inverter output on a shifter's 1.2 V input, which the flow must refuse
module block_domains (in, out, VDDH, VDDL, VSS);
  input in;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire inverted;

  ts33_inv_1 invert (.A(in), .Y(inverted));
  ts33_lsup_se_1 shift (.A(inverted), .X(out));
endmodule
