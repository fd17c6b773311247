// cml_chain_buf: the CML chain without the xor2 (phase 2): a DCVSL-level dual-rail pair a/a_n
// through four CML buffers on one bias net and the CML-to-dual-rail converter, full-swing y/y_n
// out; one bias generator drives every tail (net bias). The routed sign-off of
// tests/cases/cml_chain.v (with the xor2) is not met yet: FIGURES.md.
module cml_chain_buf (a, a_n, y, y_n);
  input a, a_n;
  output y, y_n;
  wire bias;
  wire c1, c1_n, c2, c2_n, c3, c3_n, c4, c4_n;

  nt_dcv__cmlbias_1 u_bias (.BIAS(bias));
  nt_dcv__cmlbuf_1  u_b1 (.A(a),  .A_N(a_n),  .Y(c1), .Y_N(c1_n), .BIAS(bias));
  nt_dcv__cmlbuf_1  u_b2 (.A(c1), .A_N(c1_n), .Y(c2), .Y_N(c2_n), .BIAS(bias));
  nt_dcv__cmlbuf_1  u_b3 (.A(c2), .A_N(c2_n), .Y(c3), .Y_N(c3_n), .BIAS(bias));
  nt_dcv__cmlbuf_1  u_b4 (.A(c3), .A_N(c3_n), .Y(c4), .Y_N(c4_n), .BIAS(bias));
  nt_dcv__cml2d_1   u_c  (.A(c4), .A_N(c4_n),  .Y(y),  .Y_N(y_n),  .BIAS(bias));
endmodule
