// hv_inv_1: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_inv_1 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A => Y) = (0.1293, 0.1267);
    endspecify
endmodule
`endcelldefine
