// Bench of the TH22 Verilog model: starts at X, sets on A&B, holds, resets on !A&!B.
// Prints "PASS" once, or a "FAIL ..." line for each step that differs.
`timescale 1ns / 1ps
module tb_th22;
    reg A, B;
    wire Z;
    integer fails = 0;
    vr_sh__th22_1 dut (.A(A), .B(B), .Z(Z));
    task check_z(input [8*16-1:0] what, input exp_x, input exp);
        begin
            #1;
            if (exp_x ? (Z !== 1'bx) : (Z !== exp)) begin
                $display("FAIL %0s: A=%b B=%b Z=%b", what, A, B, Z);
                fails = fails + 1;
            end
        end
    endtask
    initial begin
        A = 1'b1; B = 1'b0; check_z("power-up", 1, 1'bx);
        A = 1'b0; B = 1'b1; check_z("power-up hold", 1, 1'bx);
        A = 1'b1; B = 1'b1; check_z("set", 0, 1'b1);
        A = 1'b0;           check_z("hold 1 (B)", 0, 1'b1);
        A = 1'b1; B = 1'b0; check_z("hold 1 (A)", 0, 1'b1);
        A = 1'b0;           check_z("reset", 0, 1'b0);
        A = 1'b1;           check_z("hold 0 (A)", 0, 1'b0);
        A = 1'b0; B = 1'b1; check_z("hold 0 (B)", 0, 1'b0);
        B = 1'b0;           check_z("stay 0", 0, 1'b0);
        if (fails == 0) $display("PASS");
        $finish;
    end
endmodule
