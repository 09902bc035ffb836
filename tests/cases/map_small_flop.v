module map_small_flop (clock, a, b, c, y, q);
  input clock, a, b, c;
  output y;
  output reg q;
  assign y = ~(a | b) & c;
  always @(posedge clock)
    q <= a & ~c;
endmodule
