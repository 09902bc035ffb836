// the case a21oi of tests/test_when_pick.py with its side inputs tied to the A1&!A2 state, with the
// ports in and out that the chain script times
module when_pick_chain (in, out);
  input in;
  output out;

  zc_case_a21oi u1 (.A1(1'b1), .A2(1'b0), .B(in), .Y(out));
endmodule
