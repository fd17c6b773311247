`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__maj3u_1: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__maj3u_1 (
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

    assign Y = (A & B) | (A & C) | (B & C);
    assign Y_N = (A_N & B_N) | (A_N & C_N) | (B_N & C_N);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (A => Y) = (0.1, 0.05);
        (A_N => Y) = (0.1, 0.05);
        (B => Y) = (0.1, 0.05);
        (B_N => Y) = (0.1, 0.05);
        (C => Y) = (0.1, 0.05);
        (C_N => Y) = (0.1, 0.05);
        (A => Y_N) = (0.1, 0.05);
        (A_N => Y_N) = (0.1, 0.05);
        (B => Y_N) = (0.1, 0.05);
        (B_N => Y_N) = (0.1, 0.05);
        (C => Y_N) = (0.1, 0.05);
        (C_N => Y_N) = (0.1, 0.05);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
