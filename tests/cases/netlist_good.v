// a good block of the same shape: in through a shifter, hv on ISO, out from an inverter pair
module netlist_good (in, hv, out, VDDH, VDDL, VSS);
  input in;
  input hv;
  output out;
  inout VDDH;
  inout VDDL;
  inout VSS;
  wire shifted;
  wire inverted;
  ts33_isolo_1 clamp (.A(in), .ISO(hv), .X(shifted));
  ts33_inv_1 invert (.A(shifted), .Y(inverted));
  ts33_inv_2 drive (.A(inverted), .Y(out));
endmodule
