module zc_chain_gates (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  zc_inv_1 u1 (.A(in), .Y(n1));
  zc_nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  zc_nor2_1 u3 (.A(n2), .B(1'b0), .Y(n3));
  zc_inv_4 u4 (.A(n3), .Y(out));
endmodule
