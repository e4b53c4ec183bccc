// ts33_fill_1: filler, no logic
module ts33_fill_1 ();
endmodule
