// hv_oai21_1: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_oai21_1 (Y, A1, A2, B1);
    output Y;
    input A1;
    input A2;
    input B1;

    assign Y = ~((A1 | A2) & B1);

    specify
        (A1 => Y) = (0.2179, 0.1763);
        (A2 => Y) = (0.2172, 0.2081);
        (B1 => Y) = (0.1356, 0.2112);
    endspecify
endmodule
`endcelldefine
