// Two enabled three-state buffers in a chain, the second driving the port
module tristate (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  // TE_B is tied low, so that both buffers drive
  sg13g2_inv_1 X1 (.A(in), .Y(n1));
  sg13g2_ebufn_2 X2 (.A(n1), .TE_B(1'b0), .Z(n2));
  sg13g2_inv_1 X3 (.A(n2), .Y(n3));
  sg13g2_ebufn_2 X4 (.A(n3), .TE_B(1'b0), .Z(out));
endmodule
