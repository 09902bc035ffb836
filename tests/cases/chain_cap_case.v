module chain_cap_case (in, out);
  input in;
  output out;
  wire n1;

  zc_nand2_1 u1 (.A(in), .B(1'b1), .Y(n1));
  zc_case_cap u2 (.A(n1), .Y(out));
endmodule
