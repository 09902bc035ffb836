// zc_a21oi_1 timed through B1 in its slowest side state, A1 high and A2 low: the A2 pfet alone feeds
// the pull-up and the A1 nfet hangs the stack node on the output; side inputs are tied, as in the other chains
module zc_chain_a21oi_slow (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  zc_inv_1 u1 (.A(in), .Y(n1));
  zc_a21oi_1 u2 (.A1(1'b1), .A2(1'b0), .B1(n1), .Y(n2));
  zc_inv_1 u3 (.A(n2), .Y(n3));
  zc_a21oi_1 u4 (.A1(1'b1), .A2(1'b0), .B1(n3), .Y(out));
endmodule
