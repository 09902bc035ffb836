// three stages, so the chain inverts; pins are connected out of port order
module chain_deck_case (out, in);
  output out;
  input in;
  wire n1, n2;

  /* side inputs tied high at the nand
     and low at the nor */
  zc_nand2_1 u1 (.Y(n1), .B(1'b1), .A(in));
  zc_nor2_1 u2 (.B(1'b0),
                .A(n1), .Y(n2));
  zc_inv_1 u3 (.A(n2), .Y(out));
endmodule
