// ts33_tap: well and substrate ties, no logic
module ts33_tap ();
endmodule
