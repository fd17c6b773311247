`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__xor2_1: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__xor2_1 (
    A, A_N, B, B_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire A;
    input  wire A_N;
    input  wire B;
    input  wire B_N;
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

    assign Y = (A & B_N) | (A_N & B);
    assign Y_N = (A & B) | (A_N & B_N);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (A => Y) = (0.319, 0.469);
        (A_N => Y) = (0.32, 0.47);
        (B => Y) = (0.309, 0.405);
        (B_N => Y) = (0.298, 0.433);
        (A => Y_N) = (0.335, 0.48);
        (A_N => Y_N) = (0.335, 0.478);
        (B => Y_N) = (0.321, 0.418);
        (B_N => Y_N) = (0.31, 0.445);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
