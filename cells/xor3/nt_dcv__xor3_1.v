`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__xor3_1: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__xor3_1 (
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
        (A => Y) = (0.309, 0.472);
        (A_N => Y) = (0.313, 0.426);
        (B => Y) = (0.395, 0.678);
        (B_N => Y) = (0.38, 0.724);
        (C => Y) = (0.412, 0.768);
        (C_N => Y) = (0.406, 0.802);
        (A => Y_N) = (0.304, 0.459);
        (A_N => Y_N) = (0.309, 0.435);
        (B => Y_N) = (0.394, 0.694);
        (B_N => Y_N) = (0.377, 0.736);
        (C => Y_N) = (0.407, 0.764);
        (C_N => Y_N) = (0.4, 0.797);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
