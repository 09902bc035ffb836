module when_pick (A1, A2, B, Y);
  input A1;
  input A2;
  input B;
  output Y;

  zc_case_a21oi u1 (.A1(A1), .A2(A2), .B(B), .Y(Y));
endmodule
