// hv_tielo: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_tielo (L_LO);
    output L_LO;

    assign L_LO = 1'b0;
endmodule
`endcelldefine
