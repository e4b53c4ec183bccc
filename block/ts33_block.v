// ts33_block: a small 1.2 V to 3.3 V interface on ts33 rows, grown with the library
module ts33_block (in, iso, out, VDDH, VDDL, VSS);
  input [7:0] in;
  input iso;
  output [7:0] out;
  inout VDDH;
  inout VDDL;
  inout VSS;

  wire [7:0] shifted;
  wire [7:0] shifted_b;

  // in[2:0] through the cross-coupled shifter, in[5:3] through the single-ended one,
  // and in[7:6] through the isolation cell, which holds its lanes low while iso is high
  ts33_lsup_cc_1 shift_0 (.A(in[0]), .X(shifted[0]));
  ts33_inv_1 invert_0 (.A(shifted[0]), .Y(shifted_b[0]));
  ts33_inv_2 drive_0 (.A(shifted_b[0]), .Y(out[0]));

  ts33_lsup_cc_1 shift_1 (.A(in[1]), .X(shifted[1]));
  ts33_inv_1 invert_1 (.A(shifted[1]), .Y(shifted_b[1]));
  ts33_inv_2 drive_1 (.A(shifted_b[1]), .Y(out[1]));

  ts33_lsup_cc_1 shift_2 (.A(in[2]), .X(shifted[2]));
  ts33_inv_1 invert_2 (.A(shifted[2]), .Y(shifted_b[2]));
  ts33_inv_2 drive_2 (.A(shifted_b[2]), .Y(out[2]));

  ts33_lsup_se_1 shift_3 (.A(in[3]), .X(shifted[3]));
  ts33_inv_1 invert_3 (.A(shifted[3]), .Y(shifted_b[3]));
  ts33_inv_2 drive_3 (.A(shifted_b[3]), .Y(out[3]));

  ts33_lsup_se_1 shift_4 (.A(in[4]), .X(shifted[4]));
  ts33_inv_1 invert_4 (.A(shifted[4]), .Y(shifted_b[4]));
  ts33_inv_2 drive_4 (.A(shifted_b[4]), .Y(out[4]));

  ts33_lsup_se_1 shift_5 (.A(in[5]), .X(shifted[5]));
  ts33_inv_1 invert_5 (.A(shifted[5]), .Y(shifted_b[5]));
  ts33_inv_2 drive_5 (.A(shifted_b[5]), .Y(out[5]));

  ts33_isolo_1 shift_6 (.A(in[6]), .ISO(iso), .X(shifted[6]));
  ts33_inv_1 invert_6 (.A(shifted[6]), .Y(shifted_b[6]));
  ts33_inv_2 drive_6 (.A(shifted_b[6]), .Y(out[6]));

  ts33_isolo_1 shift_7 (.A(in[7]), .ISO(iso), .X(shifted[7]));
  ts33_inv_1 invert_7 (.A(shifted[7]), .Y(shifted_b[7]));
  ts33_inv_2 drive_7 (.A(shifted_b[7]), .Y(out[7]));
endmodule
