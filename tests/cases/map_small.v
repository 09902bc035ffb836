module map_small (a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;
  assign y = ~(a & b) | (c & ~d);
  assign z = a ^ b ^ c;
endmodule
