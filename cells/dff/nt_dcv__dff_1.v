`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__dff_1: SEQ cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__dff_1 (
    CLK, D, D_N, Q, Q_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire CLK;
    input  wire D;
    input  wire D_N;
    output wire Q;
    output wire Q_N;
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
    reg IQ;
    always @(posedge CLK)
        IQ <= (D === 1'b1 && D_N === 1'b0) ? 1'b1 :
              (D === 1'b0 && D_N === 1'b1) ? 1'b0 : 1'bx;
    assign Q = IQ;
    assign Q_N = ~IQ;

    /* verilator lint_off SPECIFYIGN */   // timing paths and checks: for event simulators only
    specify
        (posedge CLK => (Q +: D)) = (0.342, 0.466);
        (posedge CLK => (Q_N +: D)) = (0.328, 0.456);
`ifndef __ICARUS__   // timing checks: Icarus ignores them (with a warning each)
        $setuphold(posedge CLK, D, 0.338, 0.025);
        $setuphold(posedge CLK, D_N, 0.338, 0.025);
        $width(posedge CLK, 0.275);
        $width(negedge CLK, 0.295);
`endif
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
