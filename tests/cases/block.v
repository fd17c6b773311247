// nt_block: a 2-bit dual-rail adder slice with an output select, and the 8-bit adder
// hard macro beside it, written by hand
// in nt_dcv cells (every leaf cell of the library is used, the drive variants beside
// the slice with unused outputs; taps and fillers are
// added by the flow, decaps are placed here as physical cells).
//
//   s2d   single-rail inputs -> dual rail (cin enters inverted: rails swapped)
//   bit 0 xor3 / maj3                   s0 = a0^b0^cin, c1 = maj(a0,b0,cin)
//   bit 1 xor2 / and2 / xor2 / ao21     p1 = a1^b1, g1 = a1&b1, s1 = p1^c1,
//                                       c2 = g1 | p1&c1
//   mux2  m = sel ? s1 : s0
//   xor2  y = m ^ pol, pol tied to 0 (tielo on the true rail, tiehi on the complement)
//   d2s + inv/buf   single-rail outputs s0o, s1o, c2o
//   nt_dcv__adder8d (hard macro, macro/adder8, the dense variant; the fast
//         nt_dcv__adder8f has the same ports: `python -m nesttile.pnr.block
//         --adder f` swaps it): 8-bit dual-rail ripple adder on the
//         block inputs, each operand bit through its own s2d (some rail-swapped,
//         i.e. inverted; B[7] tied to 1 by the polarity tie pair, rail-swapped;
//         CI = the slice's cin pair); every sum rail pair and the carry out go
//         out single-rail through d2s (so0 .. so7, co8). Bus pins are connected by
//         concatenation, MSB first. The block's longest path is the macro's carry
//         chain.
//
// Dual-rail nets are named <x>_t (true rail) and <x>_f (complement rail).
module nt_block (a0, a1, b0, b1, cin, sel, y, y_n, s0o, s1o, c2o,
                 so0, so1, so2, so3, so4, so5, so6, so7, co8);
  input a0, a1, b0, b1, cin, sel;
  output y, y_n, s0o, s1o, c2o, so0, so1, so2, so3, so4, so5, so6, so7, co8;
  wire sel_b, cin_i;
  wire a0_t, a0_f, a1_t, a1_f, b0_t, b0_f, b1_t, b1_f, cin_t, cin_f, sel_t, sel_f;
  wire s0_t, s0_f, c1_t, c1_f, p1_t, p1_f, g1_t, g1_f, s1_t, s1_f, c2_t, c2_f;
  wire m_t, m_f, pol_t, pol_f;
  wire s0_x, s1_x, c2_x, c2_i;
  wire ss0_t, ss0_f, ss1_t, ss1_f, ss2_t, ss2_f, ss3_t, ss3_f;
  wire ss4_t, ss4_f, ss5_t, ss5_f, ss6_t, ss6_f, ss7_t, ss7_f, co_t, co_f;
  wire ma0_t, ma0_f, ma1_t, ma1_f, ma2_t, ma2_f, ma3_t, ma3_f;
  wire ma4_t, ma4_f, ma5_t, ma5_f, ma6_t, ma6_f, ma7_t, ma7_f;
  wire mb0_t, mb0_f, mb1_t, mb1_f, mb2_t, mb2_f, mb3_t, mb3_f;
  wire mb4_t, mb4_f, mb5_t, mb5_f, mb6_t, mb6_f;

  // single-rail input conditioning
  nt_dcv__buf_1  u_selbuf (.A(sel), .X(sel_b));
  nt_dcv__inv_1  u_cininv (.A(cin), .Y(cin_i));

  // to dual rail
  nt_dcv__s2d_1  u_a0  (.A(a0),    .Y(a0_t),  .Y_N(a0_f));
  nt_dcv__s2d_1  u_a1  (.A(a1),    .Y(a1_t),  .Y_N(a1_f));
  nt_dcv__s2d_1  u_b0  (.A(b0),    .Y(b0_t),  .Y_N(b0_f));
  nt_dcv__s2d_1  u_b1  (.A(b1),    .Y(b1_t),  .Y_N(b1_f));
  nt_dcv__s2d_1  u_cin (.A(cin_i), .Y(cin_f), .Y_N(cin_t));
  nt_dcv__s2d_1  u_sel (.A(sel_b), .Y(sel_t), .Y_N(sel_f));

  // bit 0
  nt_dcv__xor3_1 u_s0 (.A(a0_t), .A_N(a0_f), .B(b0_t), .B_N(b0_f), .C(cin_t), .C_N(cin_f),
                       .Y(s0_t), .Y_N(s0_f));
  nt_dcv__maj3_1 u_c1 (.A(a0_t), .A_N(a0_f), .B(b0_t), .B_N(b0_f), .C(cin_t), .C_N(cin_f),
                       .Y(c1_t), .Y_N(c1_f));

  // bit 1
  nt_dcv__xor2_1 u_p1 (.A(a1_t), .A_N(a1_f), .B(b1_t), .B_N(b1_f), .Y(p1_t), .Y_N(p1_f));
  nt_dcv__and2_1 u_g1 (.A(a1_t), .A_N(a1_f), .B(b1_t), .B_N(b1_f), .Y(g1_t), .Y_N(g1_f));
  nt_dcv__xor2_1 u_s1 (.A(p1_t), .A_N(p1_f), .B(c1_t), .B_N(c1_f), .Y(s1_t), .Y_N(s1_f));
  nt_dcv__ao21_1 u_c2 (.A1(p1_t), .A1_N(p1_f), .A2(c1_t), .A2_N(c1_f), .B1(g1_t), .B1_N(g1_f),
                       .Y(c2_t), .Y_N(c2_f));

  // output select and polarity (tied off: no inversion)
  nt_dcv__mux2_1 u_m  (.S(sel_t), .S_N(sel_f), .D0(s0_t), .D0_N(s0_f), .D1(s1_t), .D1_N(s1_f),
                       .Y(m_t), .Y_N(m_f));
  nt_dcv__tielo_1 u_lo (.LO(pol_t));
  nt_dcv__tiehi_1 u_hi (.HI(pol_f));
  nt_dcv__xor2_1 u_pol (.A(m_t), .A_N(m_f), .B(pol_t), .B_N(pol_f), .Y(y), .Y_N(y_n));

  // single-rail outputs
  nt_dcv__d2s_1  u_s0o (.A(s0_t), .A_N(s0_f), .X(s0_x));
  nt_dcv__buf_2  u_s0b (.A(s0_x), .X(s0o));
  nt_dcv__d2s_1  u_s1o (.A(s1_t), .A_N(s1_f), .X(s1_x));
  nt_dcv__buf_4  u_s1b (.A(s1_x), .X(s1o));
  nt_dcv__d2s_1  u_c2o (.A(c2_t), .A_N(c2_f), .X(c2_x));
  nt_dcv__inv_2  u_c2i (.A(c2_x), .Y(c2_i));
  nt_dcv__inv_4  u_c2b (.A(c2_i), .Y(c2o));

  // adder macro operands: one s2d per operand bit beside its pins (a converter
  // loaded by one macro pin pair, not by wires across the macro);
  // A = {~sel, b1, a1, cin, b0, a0, a1, a0}, B = {1, ~a0, b1, ~b0, sel, ~cin, b1, b0}
  // (~x: the converter's rails swapped), B[7] from the polarity tie pair, CI = cin
  nt_dcv__s2d_1  u_ma0 (.A(a0), .Y(ma0_t), .Y_N(ma0_f));
  nt_dcv__s2d_1  u_ma1 (.A(a1), .Y(ma1_t), .Y_N(ma1_f));
  nt_dcv__s2d_1  u_ma2 (.A(a0), .Y(ma2_t), .Y_N(ma2_f));
  nt_dcv__s2d_1  u_ma3 (.A(b0), .Y(ma3_t), .Y_N(ma3_f));
  nt_dcv__s2d_1  u_ma4 (.A(cin), .Y(ma4_t), .Y_N(ma4_f));
  nt_dcv__s2d_1  u_ma5 (.A(a1), .Y(ma5_t), .Y_N(ma5_f));
  nt_dcv__s2d_1  u_ma6 (.A(b1), .Y(ma6_t), .Y_N(ma6_f));
  nt_dcv__s2d_1  u_ma7 (.A(sel), .Y(ma7_f), .Y_N(ma7_t));   // ~sel
  nt_dcv__s2d_1  u_mb0 (.A(b0), .Y(mb0_t), .Y_N(mb0_f));
  nt_dcv__s2d_1  u_mb1 (.A(b1), .Y(mb1_t), .Y_N(mb1_f));
  nt_dcv__s2d_1  u_mb2 (.A(cin), .Y(mb2_f), .Y_N(mb2_t));   // ~cin
  nt_dcv__s2d_1  u_mb3 (.A(sel), .Y(mb3_t), .Y_N(mb3_f));
  nt_dcv__s2d_1  u_mb4 (.A(b0), .Y(mb4_f), .Y_N(mb4_t));   // ~b0
  nt_dcv__s2d_1  u_mb5 (.A(b1), .Y(mb5_t), .Y_N(mb5_f));
  nt_dcv__s2d_1  u_mb6 (.A(a0), .Y(mb6_f), .Y_N(mb6_t));   // ~a0
  nt_dcv__adder8d u_add (
      .A   ({ma7_t, ma6_t, ma5_t, ma4_t, ma3_t, ma2_t, ma1_t, ma0_t}),
      .A_N ({ma7_f, ma6_f, ma5_f, ma4_f, ma3_f, ma2_f, ma1_f, ma0_f}),
      .B   ({pol_f, mb6_t, mb5_t, mb4_t, mb3_t, mb2_t, mb1_t, mb0_t}),
      .B_N ({pol_t, mb6_f, mb5_f, mb4_f, mb3_f, mb2_f, mb1_f, mb0_f}),
      .CI  (cin_t), .CI_N (cin_f),
      .S   ({ss7_t, ss6_t, ss5_t, ss4_t, ss3_t, ss2_t, ss1_t, ss0_t}),
      .S_N ({ss7_f, ss6_f, ss5_f, ss4_f, ss3_f, ss2_f, ss1_f, ss0_f}),
      .CO  (co_t), .CO_N (co_f));

  // the macro's sum and carry out, single-rail
  nt_dcv__d2s_1  u_so0 (.A(ss0_t), .A_N(ss0_f), .X(so0));
  nt_dcv__d2s_1  u_so1 (.A(ss1_t), .A_N(ss1_f), .X(so1));
  nt_dcv__d2s_1  u_so2 (.A(ss2_t), .A_N(ss2_f), .X(so2));
  nt_dcv__d2s_1  u_so3 (.A(ss3_t), .A_N(ss3_f), .X(so3));
  nt_dcv__d2s_1  u_so4 (.A(ss4_t), .A_N(ss4_f), .X(so4));
  nt_dcv__d2s_1  u_so5 (.A(ss5_t), .A_N(ss5_f), .X(so5));
  nt_dcv__d2s_1  u_so6 (.A(ss6_t), .A_N(ss6_f), .X(so6));
  nt_dcv__d2s_1  u_so7 (.A(ss7_t), .A_N(ss7_f), .X(so7));
  nt_dcv__d2s_1  u_coo (.A(co_t), .A_N(co_f), .X(co8));

  // issue 14: the drive-2/4 cells and the unbuffered (u) xor3/maj3, so every library
  // cell is placed, routed and signed off here.  They tap dual-rail nets of the slice
  // (one more load on each); their output pairs are left unused (the dual-rail check
  // allows an unused output pair), so the slice's function is unchanged.
  wire dv0_t, dv0_f, dv1_t, dv1_f, dv2_t, dv2_f, dv3_t, dv3_f, dv4_t, dv4_f, dv5_t, dv5_f;
  wire dv6_t, dv6_f, dv7_t, dv7_f, dv8_t, dv8_f, dv9_t, dv9_f, dv10_t, dv10_f, dv11_t, dv11_f;
  wire dv12_t, dv12_f, dv13_t, dv13_f;
  nt_dcv__xor2_2 u_dv0 (.A(a1_t), .A_N(a1_f), .B(b1_t), .B_N(b1_f), .Y(dv0_t), .Y_N(dv0_f));
  nt_dcv__xor2_4 u_dv1 (.A(p1_t), .A_N(p1_f), .B(c1_t), .B_N(c1_f), .Y(dv1_t), .Y_N(dv1_f));
  nt_dcv__and2_2 u_dv2 (.A(a1_t), .A_N(a1_f), .B(b1_t), .B_N(b1_f), .Y(dv2_t), .Y_N(dv2_f));
  nt_dcv__and2_4 u_dv3 (.A(a0_t), .A_N(a0_f), .B(b0_t), .B_N(b0_f), .Y(dv3_t), .Y_N(dv3_f));
  nt_dcv__ao21_2 u_dv4 (.A1(p1_t), .A1_N(p1_f), .A2(c1_t), .A2_N(c1_f), .B1(g1_t), .B1_N(g1_f),
                        .Y(dv4_t), .Y_N(dv4_f));
  nt_dcv__ao21_4 u_dv5 (.A1(a0_t), .A1_N(a0_f), .A2(b0_t), .A2_N(b0_f), .B1(cin_t), .B1_N(cin_f),
                        .Y(dv5_t), .Y_N(dv5_f));
  nt_dcv__mux2_2 u_dv6 (.S(sel_t), .S_N(sel_f), .D0(s0_t), .D0_N(s0_f), .D1(s1_t), .D1_N(s1_f),
                        .Y(dv6_t), .Y_N(dv6_f));
  nt_dcv__mux2_4 u_dv7 (.S(sel_t), .S_N(sel_f), .D0(a0_t), .D0_N(a0_f), .D1(b0_t), .D1_N(b0_f),
                        .Y(dv7_t), .Y_N(dv7_f));
  nt_dcv__xor3_2 u_dv8 (.A(a1_t), .A_N(a1_f), .B(b1_t), .B_N(b1_f), .C(c1_t), .C_N(c1_f),
                        .Y(dv8_t), .Y_N(dv8_f));
  nt_dcv__xor3_2 u_dv9 (.A(a0_t), .A_N(a0_f), .B(b1_t), .B_N(b1_f), .C(sel_t), .C_N(sel_f),
                        .Y(dv9_t), .Y_N(dv9_f));
  nt_dcv__xor3u_1 u_dv10 (.A(a0_t), .A_N(a0_f), .B(b0_t), .B_N(b0_f), .C(cin_t), .C_N(cin_f),
                          .Y(dv10_t), .Y_N(dv10_f));
  nt_dcv__maj3_2 u_dv11 (.A(a1_t), .A_N(a1_f), .B(b1_t), .B_N(b1_f), .C(c1_t), .C_N(c1_f),
                         .Y(dv11_t), .Y_N(dv11_f));
  nt_dcv__maj3_4 u_dv12 (.A(a0_t), .A_N(a0_f), .B(b1_t), .B_N(b1_f), .C(sel_t), .C_N(sel_f),
                         .Y(dv12_t), .Y_N(dv12_f));
  nt_dcv__maj3u_1 u_dv13 (.A(a0_t), .A_N(a0_f), .B(b0_t), .B_N(b0_f), .C(cin_t), .C_N(cin_f),
                          .Y(dv13_t), .Y_N(dv13_f));

  // physical: decoupling
  nt_dcv__decap_3 u_dcap3 ();
  nt_dcv__decap_6 u_dcap6 ();
endmodule
