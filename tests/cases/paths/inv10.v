// Ten inverters in a chain
module inv10 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;

  sg13g2_inv_1 X1 (.A(in), .Y(n1));
  sg13g2_inv_1 X2 (.A(n1), .Y(n2));
  sg13g2_inv_1 X3 (.A(n2), .Y(n3));
  sg13g2_inv_1 X4 (.A(n3), .Y(n4));
  sg13g2_inv_1 X5 (.A(n4), .Y(n5));
  sg13g2_inv_1 X6 (.A(n5), .Y(n6));
  sg13g2_inv_1 X7 (.A(n6), .Y(n7));
  sg13g2_inv_1 X8 (.A(n7), .Y(n8));
  sg13g2_inv_1 X9 (.A(n8), .Y(n9));
  sg13g2_inv_1 X10 (.A(n9), .Y(out));
endmodule
