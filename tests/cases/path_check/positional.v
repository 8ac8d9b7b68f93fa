// Pins connected by position
module positional (in, out);
  input in;
  output out;

  sg13g2_inv_1 X1 (out, in);
endmodule
