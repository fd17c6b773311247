`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__xor3u_1: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__xor3u_1 (
    A, A_N, B, B_N, C, C_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire A;
    input  wire A_N;
    input  wire B;
    input  wire B_N;
    input  wire C;
    input  wire C_N;
    output wire Y;
    output wire Y_N;
    /* verilator lint_off UNUSEDSIGNAL */   // power pins carry no logic here
`ifdef USE_POWER_PINS
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    /* verilator lint_on UNUSEDSIGNAL */

    assign Y = (A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C);
    assign Y_N = (A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (A => Y) = (0.691, 0.179);
        (A_N => Y) = (0.694, 0.176);
        (B => Y) = (1.012, 0.218);
        (B_N => Y) = (0.97, 0.226);
        (C => Y) = (1.073, 0.221);
        (C_N => Y) = (1.038, 0.226);
        (A => Y_N) = (0.67, 0.188);
        (A_N => Y_N) = (0.731, 0.186);
        (B => Y_N) = (1.001, 0.228);
        (B_N => Y_N) = (0.954, 0.233);
        (C => Y_N) = (1.081, 0.233);
        (C_N => Y_N) = (1.045, 0.238);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
