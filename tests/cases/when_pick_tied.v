module when_pick_tied (B, Y);
  input B;
  output Y;

  zc_case_a21oi u1 (.A1(1'b1), .A2(1'b0), .B(B), .Y(Y));
endmodule
