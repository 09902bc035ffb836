module zc_inv_lvtn_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
