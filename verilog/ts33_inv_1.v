// ts33_inv_1: 3.3 V inverter
module ts33_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
