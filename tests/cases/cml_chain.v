// cml_chain: a CML row in a block (phase 2). A DCVSL-level dual-rail pair a/a_n enters a
// chain of four CML buffers on one bias net, is xored with b/b_n (a second CML buffer
// pair), and leaves through the CML-to-dual-rail converter as full-swing y/y_n.
// One bias generator drives the tails of every CML cell (net bias).
module cml_chain (a, a_n, b, b_n, y, y_n);
  input a, a_n, b, b_n;
  output y, y_n;
  wire bias;
  wire c1, c1_n, c2, c2_n, c3, c3_n, c4, c4_n, bb, bb_n, x, x_n;

  nt_dcv__cmlbias_1 u_bias (.BIAS(bias));
  nt_dcv__cmlbuf_1  u_b1 (.A(a),  .A_N(a_n),  .Y(c1), .Y_N(c1_n), .BIAS(bias));
  nt_dcv__cmlbuf_1  u_b2 (.A(c1), .A_N(c1_n), .Y(c2), .Y_N(c2_n), .BIAS(bias));
  nt_dcv__cmlbuf_1  u_b3 (.A(c2), .A_N(c2_n), .Y(c3), .Y_N(c3_n), .BIAS(bias));
  nt_dcv__cmlbuf_1  u_b4 (.A(c3), .A_N(c3_n), .Y(c4), .Y_N(c4_n), .BIAS(bias));
  nt_dcv__cmlbuf_1  u_bb (.A(b),  .A_N(b_n),  .Y(bb), .Y_N(bb_n), .BIAS(bias));
  nt_dcv__cmlxor2_1 u_x  (.A(c4), .A_N(c4_n), .B(bb), .B_N(bb_n), .Y(x), .Y_N(x_n), .BIAS(bias));
  nt_dcv__cml2d_1   u_c  (.A(x),  .A_N(x_n),  .Y(y),  .Y_N(y_n),  .BIAS(bias));
endmodule
