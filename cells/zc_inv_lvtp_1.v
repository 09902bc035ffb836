module zc_inv_lvtp_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
