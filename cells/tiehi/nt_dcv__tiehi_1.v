`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__tiehi_1: TIE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__tiehi_1 (
    HI
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output wire HI;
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

    assign HI = 1'b1;

endmodule
`endcelldefine
`default_nettype wire
