// vr_dh__th22_1: TH22 threshold gate (C-element with hysteresis).
// Z is set when A and B are both high, reset when both are low,
// and holds its value otherwise.
`timescale 1ns / 1ps
`default_nettype none
module vr_dh__th22_1 (
    input  wire A,
    input  wire B,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output reg  Z
);
    always @(*) begin
        if (A & B)
            Z = 1'b1;
        else if (!A & !B)
            Z = 1'b0;
    end
endmodule
`default_nettype wire
