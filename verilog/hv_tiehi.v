// hv_tiehi: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_tiehi (L_HI);
    output L_HI;

    assign L_HI = 1'b1;
endmodule
`endcelldefine
