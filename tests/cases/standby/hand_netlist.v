// One inverter and one NAND with their inputs on ties, and a tap and a fill, for the standby
// report's hand case
module aon_counter_top (clk, rst_n, clear, enable, terminal, count);
 input clk;
 input rst_n;
 input clear;
 input enable;
 output terminal;
 output [15:0] count;

 wire high;
 wire low;

 hv_tiehi hand_tiehi (.L_HI(high));
 hv_tielo hand_tielo (.L_LO(low));
 hv_inv_1 hand_inv (.A(high),
    .Y(inverted));
 hv_tap hand_tap ();
 hv_fill_1 hand_fill ();
 hv_nand2_1 hand_nand (.A(high),
    .B(low),
    .Y(nand_out));
endmodule
