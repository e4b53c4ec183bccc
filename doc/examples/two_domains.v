// a AND b in the 1.2 V domain, shifted up to VDDH and inverted there
module two_domains (a, b, y);
  input a, b;
  output y;
  wire both, shifted;

  core_1v2 core (.a(a), .b(b), .y(both));
  ts33_lsup_cc_1 shifter (.A(both), .X(shifted));
  ts33_inv_1 inverter (.A(shifted), .Y(y));
endmodule

// VDDL logic, mapped onto the kit's 1.2 V cells
module core_1v2 (a, b, y);
  input a, b;
  output y;

  assign y = a & b;
endmodule
