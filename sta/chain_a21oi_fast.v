// zc_a21oi_1 timed through B1 in its fastest side state, A1 and A2 low, where both pfets of the
// pull-up feed it and the A1 nfet keeps the stack node off the output
module zc_chain_a21oi_fast (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  zc_inv_1 u1 (.A(in), .Y(n1));
  zc_a21oi_1 u2 (.A1(1'b0), .A2(1'b0), .B1(n1), .Y(n2));
  zc_inv_1 u3 (.A(n2), .Y(n3));
  zc_a21oi_1 u4 (.A1(1'b0), .A2(1'b0), .B1(n3), .Y(out));
endmodule
