// ts33_fill_4: filler, no logic
module ts33_fill_4 ();
endmodule
