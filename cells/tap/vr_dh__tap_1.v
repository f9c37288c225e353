// Well tap for template dh1: ties the n well and the substrate, no logic.
`timescale 1ns / 1ps
`default_nettype none
module vr_dh__tap_1 (
    inout wire VGND,
    inout wire VPWR
);
endmodule
`default_nettype wire
