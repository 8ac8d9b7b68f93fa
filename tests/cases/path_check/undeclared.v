// Net n1 is used without a declaration
module undeclared (in, out);
  input in;
  output out;

  sg13g2_inv_1 X1 (.A(in), .Y(n1));
  sg13g2_inv_1 X2 (.A(n1), .Y(out));
endmodule
