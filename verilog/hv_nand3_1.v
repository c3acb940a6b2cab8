// hv_nand3_1: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_nand3_1 (Y, A, B, C);
    output Y;
    input A;
    input B;
    input C;

    assign Y = ~(A & B & C);

    specify
        (A => Y) = (0.1406, 0.2274);
        (B => Y) = (0.1521, 0.2312);
        (C => Y) = (0.1594, 0.2293);
    endspecify
endmodule
`endcelldefine
