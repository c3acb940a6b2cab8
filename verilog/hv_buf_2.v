// hv_buf_2: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_buf_2 (X, A);
    output X;
    input A;

    assign X = A;

    specify
        (A => X) = (0.2057, 0.2140);
    endspecify
endmodule
`endcelldefine
