// Two inverters drive out
module two_drivers (in, out);
  input in;
  output out;

  sg13g2_inv_1 X1 (.A(in), .Y(out));
  sg13g2_inv_1 X2 (.A(in), .Y(out));
endmodule
