`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__mux2_1: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__mux2_1 (
    S, S_N, D0, D0_N, D1, D1_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire S;
    input  wire S_N;
    input  wire D0;
    input  wire D0_N;
    input  wire D1;
    input  wire D1_N;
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

    assign Y = (S & D1) | (S_N & D0);
    assign Y_N = (S & D1_N) | (S_N & D0_N);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (S => Y) = (0.637, 0.179);
        (S_N => Y) = (0.637, 0.179);
        (D0 => Y) = (0.643, 0.182);
        (D0_N => Y) = (0.643, 0.182);
        (D1 => Y) = (0.641, 0.182);
        (D1_N => Y) = (0.641, 0.182);
        (S => Y_N) = (0.627, 0.156);
        (S_N => Y_N) = (0.627, 0.156);
        (D0 => Y_N) = (0.632, 0.16);
        (D0_N => Y_N) = (0.632, 0.16);
        (D1 => Y_N) = (0.63, 0.159);
        (D1_N => Y_N) = (0.63, 0.159);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
