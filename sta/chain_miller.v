// side inputs are tied here, because set_case_analysis would merge the slews of the constant arcs
module zc_chain_miller (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  zc_inv_1 u1 (.A(in), .Y(n1));
  zc_nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  zc_inv_lvtp_2 u3 (.A(n2), .Y(n3));
  zc_nor2_1 u4 (.A(n3), .B(1'b0), .Y(n4));
  zc_inv_lvtp_2 u5 (.A(n4), .Y(out));
endmodule
