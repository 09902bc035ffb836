module map_one (a, y);
  input a;
  output y;
  assign y = ~a;
endmodule
