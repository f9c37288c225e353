// vr_sh__th34w2_1: TH34w2 threshold gate.
// Z is set when AB + AC + AD + BCD is true, reset when all inputs are low,
// and holds its value otherwise.
`timescale 1ns / 1ps
`default_nettype none
module vr_sh__th34w2_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output reg  Z
);
    always @(*) begin
        if ((A & (B | C | D)) | (B & C & D))
            Z = 1'b1;
        else if (!A & !B & !C & !D)
            Z = 1'b0;
    end
endmodule
`default_nettype wire
