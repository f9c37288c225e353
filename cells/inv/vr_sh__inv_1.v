// vr_sh__inv_1: inverter.
`timescale 1ns / 1ps
`default_nettype none
module vr_sh__inv_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire Z
);
    assign Z = ~A;
endmodule
`default_nettype wire
