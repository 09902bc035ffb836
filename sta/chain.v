module zc_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  zc_inv_1 u1 (.A(in), .Y(n1));
  zc_inv_lvtn_1 u2 (.A(n1), .Y(n2));
  zc_inv_lvtp_1 u3 (.A(n2), .Y(n3));
  zc_inv_1 u4 (.A(n3), .Y(out));
endmodule
