// hv_nand2_1: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_nand2_1 (Y, A, B);
    output Y;
    input A;
    input B;

    assign Y = ~(A & B);

    specify
        (A => Y) = (0.1334, 0.1742);
        (B => Y) = (0.1439, 0.1637);
    endspecify
endmodule
`endcelldefine
