// out has no driver
module undriven (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 X1 (.A(in), .Y(n1));
endmodule
