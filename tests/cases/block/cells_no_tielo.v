// A routed netlist of the block's kind without hv_tielo
module aon_counter_top (clk, y);
    input clk;
    output y;
    wire high;
    wire inverted;
    hv_tiehi keep_tiehi (.L_HI(high));
    hv_inv_1 \counter.inv$1 (.A(clk), .Y(inverted));
    hv_nand2_1 _140_ (.A(inverted), .B(high), .Y(y));
endmodule
