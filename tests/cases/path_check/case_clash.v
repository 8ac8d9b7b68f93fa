// Nets n1 and N1 are one node in SPICE
module case_clash (in, out);
  input in;
  output out;
  wire n1, N1;

  sg13g2_inv_1 X1 (.A(in), .Y(n1));
  sg13g2_inv_1 X2 (.A(n1), .Y(N1));
  sg13g2_inv_1 X3 (.A(N1), .Y(out));
endmodule
