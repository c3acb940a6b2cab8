// One of each logic row cell and both ties, by hand, so that every row cell of the library
// stands in the block whatever synthesis picks. The ties drive the gates' inputs and each gate
// drives the next. block/keep_cells.tcl keeps them through floorplan and placement.

module aon_cells (
    input wire rst_n
);

    wire high;
    wire low;
    wire inverted;
    wire nand_out;
    wire aoi_out;
    wire buffered;
    wire inverted_2;
    wire inverted_4;
    wire nor_out;
    wire selected;
    wire nand3_out;
    wire oai_out;
    wire stored;
    wire stored_n;

    (* keep *) hv_tiehi   keep_tiehi (.L_HI(high));
    (* keep *) hv_tielo   keep_tielo (.L_LO(low));
    (* keep *) hv_inv_1   keep_inv   (.A(low), .Y(inverted));
    (* keep *) hv_nand2_1 keep_nand2 (.A(inverted), .B(high), .Y(nand_out));
    (* keep *) hv_aoi21_1 keep_aoi21 (.A1(nand_out), .A2(high), .B1(low), .Y(aoi_out));
    (* keep *) hv_buf_2   keep_buf   (.A(aoi_out), .X(buffered));
    (* keep *) hv_inv_2   keep_inv_2 (.A(buffered), .Y(inverted_2));
    (* keep *) hv_inv_4   keep_inv_4 (.A(inverted_2), .Y(inverted_4));
    (* keep *) hv_nor2_1  keep_nor2  (.A(inverted_4), .B(low), .Y(nor_out));
    (* keep *) hv_mux2_1  keep_mux2  (.A0(nor_out), .A1(high), .S(low), .X(selected));
    (* keep *) hv_nand3_1 keep_nand3 (.A(selected), .B(high), .C(high), .Y(nand3_out));
    (* keep *) hv_oai21_1 keep_oai21 (.A1(nand3_out), .A2(low), .B1(high), .Y(oai_out));

    // The flop never clocks, and rst_n on RESET_B gives it a defined state in every hold
    (* keep *) hv_dfrbp_2 keep_dfrbp2 (.D(oai_out), .CLK(low), .RESET_B(rst_n), .Q(stored), .Q_N(stored_n));

endmodule
