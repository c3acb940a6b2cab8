// hv_mux2_1: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_mux2_1 (X, A0, A1, S);
    output X;
    input A0;
    input A1;
    input S;

    assign X = (A0 & ~S) | (A1 & S);

    specify
        (A0 => X) = (0.2683, 0.3006);
        (A1 => X) = (0.3446, 0.3173);
        (S => X) = (0.3355, 0.3657);
    endspecify
endmodule
`endcelldefine
