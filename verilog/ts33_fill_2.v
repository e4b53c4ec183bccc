// ts33_fill_2: filler, no logic
module ts33_fill_2 ();
endmodule
