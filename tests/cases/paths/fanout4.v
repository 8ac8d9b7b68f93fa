// A buffer with a fanout of four, then a NAND and an inverter
module fanout4 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7;

  sg13g2_inv_1 X1 (.A(in), .Y(n1));
  sg13g2_buf_1 X2 (.A(n1), .X(n2));

  // n2 drives the path through X3 and three side loads
  sg13g2_nand2_1 X3 (.A(n2), .B(1'b1), .Y(n3));
  sg13g2_nor2_1 X4 (.A(n2), .B(1'b0), .Y(n5));
  sg13g2_inv_1 X5 (.A(n2), .Y(n6));
  sg13g2_inv_1 X6 (.A(n2), .Y(n7));

  sg13g2_inv_1 X7 (.A(n3), .Y(n4));
  sg13g2_nand2_1 X8 (.A(n4), .B(1'b1), .Y(out));
endmodule
