`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__ao21_4: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__ao21_4 (
    A1, A1_N, A2, A2_N, B1, B1_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire A1;
    input  wire A1_N;
    input  wire A2;
    input  wire A2_N;
    input  wire B1;
    input  wire B1_N;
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

    assign Y = (A1 & A2) | B1;
    assign Y_N = (A1_N & B1_N) | (A2_N & B1_N);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (A1 => Y) = (0.1, 0.05);
        (A1_N => Y) = (0.1, 0.05);
        (A2 => Y) = (0.1, 0.05);
        (A2_N => Y) = (0.1, 0.05);
        (B1 => Y) = (0.1, 0.05);
        (B1_N => Y) = (0.1, 0.05);
        (A1 => Y_N) = (0.1, 0.05);
        (A1_N => Y_N) = (0.1, 0.05);
        (A2 => Y_N) = (0.1, 0.05);
        (A2_N => Y_N) = (0.1, 0.05);
        (B1 => Y_N) = (0.1, 0.05);
        (B1_N => Y_N) = (0.1, 0.05);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
