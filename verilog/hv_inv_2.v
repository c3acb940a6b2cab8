// hv_inv_2: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_inv_2 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A => Y) = (0.0924, 0.0880);
    endspecify
endmodule
`endcelldefine
