module chain_case (in, out);
  input in;
  output out;
  wire n1;

  case_inv_a u1 (.A(in), .Y(n1));
  case_inv_b u2 (.A(n1), .Y(out));
endmodule
