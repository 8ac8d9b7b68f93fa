// A bus net
module bus (in, out);
  input in;
  output out;
  wire [1:0] n;

  sg13g2_inv_1 X1 (.A(in), .Y(out));
endmodule
