// six pairs of a nand2 driving the Miller-heavy pin of zc_inv_lvtp_2, B of each nand2 tied high
module zc_chain_miller_long (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12;

  zc_inv_1 u1 (.A(in), .Y(n1));
  zc_nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  zc_inv_lvtp_2 u3 (.A(n2), .Y(n3));
  zc_nand2_1 u4 (.A(n3), .B(1'b1), .Y(n4));
  zc_inv_lvtp_2 u5 (.A(n4), .Y(n5));
  zc_nand2_1 u6 (.A(n5), .B(1'b1), .Y(n6));
  zc_inv_lvtp_2 u7 (.A(n6), .Y(n7));
  zc_nand2_1 u8 (.A(n7), .B(1'b1), .Y(n8));
  zc_inv_lvtp_2 u9 (.A(n8), .Y(n9));
  zc_nand2_1 u10 (.A(n9), .B(1'b1), .Y(n10));
  zc_inv_lvtp_2 u11 (.A(n10), .Y(n11));
  zc_nand2_1 u12 (.A(n11), .B(1'b1), .Y(n12));
  zc_inv_lvtp_2 u13 (.A(n12), .Y(out));
endmodule
