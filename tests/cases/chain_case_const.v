module chain_case_const (in, out);
  input in;
  output out;
  wire n1;

  case_inv_a u1 (.A(in), .Y(n1));
  case_nand_b u2 (.A(n1), .B(1'b1), .Y(out));
endmodule
