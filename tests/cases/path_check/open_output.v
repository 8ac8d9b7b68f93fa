// A side load with its output written as open
module open_output (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_inv_1 X1 (.A(in), .Y(n1));
  sg13g2_inv_1 X2 (.A(n1), .Y());
  sg13g2_buf_1 X3 (.A(n1), .X(out));
endmodule
