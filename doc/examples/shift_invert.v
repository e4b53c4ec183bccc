// A 1.2 V input shifted up to VDDH and inverted there
module shift_invert (a, y);
  input a;
  output y;
  wire shifted;

  ts33_lsup_cc_1 shifter (.A(a), .X(shifted));
  ts33_inv_1 inverter (.A(shifted), .Y(y));
endmodule
