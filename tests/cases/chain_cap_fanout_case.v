// the linear-pin case with a second linear pin on n1 as a fanout cell
module chain_cap_fanout_case (in, out);
  input in;
  output out;
  wire n1, y1;

  zc_nand2_1 u1 (.A(in), .B(1'b1), .Y(n1));
  zc_case_cap u2 (.A(n1), .Y(out));
  zc_case_cap f1 (.A(n1), .Y(y1));
endmodule
