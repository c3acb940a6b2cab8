// hv_fill_2: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_fill_2 ();
endmodule
`endcelldefine
