// three stages with fanout cells on in, n1 and n2, one of them listed before its net's stage
module chain_fanout_case (in, out);
  input in;
  output out;
  wire n1, n2, y0, y1a, y1b, y2;

  zc_inv_1 u1 (.A(in), .Y(n1));
  zc_nand2_1 f0 (.A(in), .B(1'b1), .Y(y0));
  zc_nor2_1 u2 (.A(1'b0), .B(n1), .Y(n2));
  zc_nand2_1 f1a (.A(1'b1), .B(n1), .Y(y1a));
  zc_nor2_1 f1b (.A(n1), .B(1'b0), .Y(y1b));
  zc_inv_1 f2 (.A(n2), .Y(y2));
  zc_nand2_1 u3 (.A(n2), .B(1'b1), .Y(out));
endmodule
