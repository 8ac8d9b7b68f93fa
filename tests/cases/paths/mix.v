// NAND, NOR and buffer stages in a chain
module mix (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;

  // NAND B is tied high and NOR B low, so that A switches the output
  sg13g2_nand2_1 X1 (.A(in), .B(1'b1), .Y(n1));
  sg13g2_nor2_1 X2 (.A(n1), .B(1'b0), .Y(n2));
  sg13g2_nand2_1 X3 (.A(n2), .B(1'b1), .Y(n3));
  sg13g2_buf_1 X4 (.A(n3), .X(n4));
  sg13g2_nor2_1 X5 (.A(n4), .B(1'b0), .Y(n5));
  sg13g2_nand2_1 X6 (.A(n5), .B(1'b1), .Y(out));
endmodule
