// NAND B tied low holds out high, so A has no arc
module blocking_tie (in, out);
  input in;
  output out;

  sg13g2_nand2_1 X1 (.A(in), .B(1'b0), .Y(out));
endmodule
