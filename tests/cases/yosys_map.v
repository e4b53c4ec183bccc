module t(input a, b, c, output y, z);
  assign y = ~a;
  assign z = b & ~c;
endmodule
