// the case chain with a second case_inv_b on n1 whose output carries the fanout capacitor
module chain_case_fanout (in, out);
  input in;
  output out;
  wire n1, y1;

  case_inv_a u1 (.A(in), .Y(n1));
  case_inv_b u2 (.A(n1), .Y(out));
  case_inv_b f1 (.A(n1), .Y(y1));
endmodule
