module map_gates (a, b, c, d, select, y, z, w);
  input a, b, c, d, select;
  output y, z, w;
  assign y = select ? (a & b) : (c | d);
  assign z = ~(a | c) ^ (b & d);
  assign w = (a & ~b) | (~c & d) | (a & c & select);
endmodule
