// ts33_fill_8: filler, no logic
module ts33_fill_8 ();
endmodule
