// RESET_B low from time zero, once from a register declared 0 and once tied to a constant,
// with D high and CLK low and no edge on any input before the display
`timescale 1ns/1ps
module reset_from_start;
    reg reset_b = 1'b0;
    reg d = 1'b1;
    reg clk = 1'b0;
    wire q, q_n, tied_q, tied_q_n;

    hv_dfrbp_1 flop (.Q(q), .Q_N(q_n), .D(d), .CLK(clk), .RESET_B(reset_b));
    hv_dfrbp_1 tied (.Q(tied_q), .Q_N(tied_q_n), .D(d), .CLK(clk), .RESET_B(1'b0));

    initial begin
        #10 $display("Q=%b Q_N=%b tied Q=%b Q_N=%b", q, q_n, tied_q, tied_q_n);
        $finish;
    end
endmodule
