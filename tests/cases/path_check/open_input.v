// NOR input B is left open
module open_input (in, out);
  input in;
  output out;

  sg13g2_nor2_1 X1 (.A(in), .Y(out));
endmodule
