// hv_nor2_1: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_nor2_1 (Y, A, B);
    output Y;
    input A;
    input B;

    assign Y = ~(A | B);

    specify
        (A => Y) = (0.1858, 0.1520);
        (B => Y) = (0.1892, 0.1321);
    endspecify
endmodule
`endcelldefine
