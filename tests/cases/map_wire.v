module map_wire (a, y);
  input a;
  output y;
  assign y = a;
endmodule
