// ts33_block: a small 3.3 V interface on ts33 rows, grown with the library
module ts33_block (in, out, VDDH, VDDL, VSS);
  input [7:0] in;
  output [7:0] out;
  inout VDDH;
  inout VDDL;
  inout VSS;

  wire [7:0] in_b;
  wire [7:0] mid;

  // eight lanes: inverter, two-drive inverter, inverter
  ts33_inv_1 first_0 (.A(in[0]), .Y(in_b[0]));
  ts33_inv_2 drive_0 (.A(in_b[0]), .Y(mid[0]));
  ts33_inv_1 last_0 (.A(mid[0]), .Y(out[0]));

  ts33_inv_1 first_1 (.A(in[1]), .Y(in_b[1]));
  ts33_inv_2 drive_1 (.A(in_b[1]), .Y(mid[1]));
  ts33_inv_1 last_1 (.A(mid[1]), .Y(out[1]));

  ts33_inv_1 first_2 (.A(in[2]), .Y(in_b[2]));
  ts33_inv_2 drive_2 (.A(in_b[2]), .Y(mid[2]));
  ts33_inv_1 last_2 (.A(mid[2]), .Y(out[2]));

  ts33_inv_1 first_3 (.A(in[3]), .Y(in_b[3]));
  ts33_inv_2 drive_3 (.A(in_b[3]), .Y(mid[3]));
  ts33_inv_1 last_3 (.A(mid[3]), .Y(out[3]));

  ts33_inv_1 first_4 (.A(in[4]), .Y(in_b[4]));
  ts33_inv_2 drive_4 (.A(in_b[4]), .Y(mid[4]));
  ts33_inv_1 last_4 (.A(mid[4]), .Y(out[4]));

  ts33_inv_1 first_5 (.A(in[5]), .Y(in_b[5]));
  ts33_inv_2 drive_5 (.A(in_b[5]), .Y(mid[5]));
  ts33_inv_1 last_5 (.A(mid[5]), .Y(out[5]));

  ts33_inv_1 first_6 (.A(in[6]), .Y(in_b[6]));
  ts33_inv_2 drive_6 (.A(in_b[6]), .Y(mid[6]));
  ts33_inv_1 last_6 (.A(mid[6]), .Y(out[6]));

  ts33_inv_1 first_7 (.A(in[7]), .Y(in_b[7]));
  ts33_inv_2 drive_7 (.A(in_b[7]), .Y(mid[7]));
  ts33_inv_1 last_7 (.A(mid[7]), .Y(out[7]));
endmodule
