// Both NAND inputs switch, so no single path runs from in to out
module two_switching (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 X1 (.A(in), .Y(n1));
  sg13g2_nand2_1 X2 (.A(n1), .B(in), .Y(out));
endmodule
