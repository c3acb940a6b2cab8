// hv_dfrbp_1: written by views/verilog.tcl from zeox_hv_typ_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module hv_dfrbp_1 (Q, Q_N, D, CLK, RESET_B);
    output Q;
    output Q_N;
    input D;
    input CLK;
    input RESET_B;

    reg IQ;
    reg notifier;
    wire IQN;

    always @(posedge CLK or negedge RESET_B)
        if (~RESET_B)
            IQ <= 1'b0;
        else
            IQ <= D;

    always begin
        wait (~RESET_B);
        IQ <= 1'b0;
        @(RESET_B or IQ);
    end

    always @(notifier)
        IQ <= 1'bx;

    assign IQN = ~IQ;
    assign Q = IQ;
    assign Q_N = IQN;

    specify
        (posedge CLK => (Q +: D)) = (0.8105, 0.7010);
        (negedge RESET_B => (Q +: RESET_B)) = 0.6050;
        (posedge CLK => (Q_N -: D)) = (0.8224, 0.9377);
        (negedge RESET_B => (Q_N -: RESET_B)) = 0.7225;
        $setuphold(posedge CLK, posedge D, -0.0320, 0.2000, notifier);
        $setuphold(posedge CLK, negedge D, 0.0445, 0.0125, notifier);
        $recrem(posedge RESET_B, posedge CLK, -0.1450, 0.2420, notifier);
        $width(posedge CLK, 0.4665, 0, notifier);
        $width(negedge CLK, 0.4215, 0, notifier);
        $width(negedge RESET_B, 0.5145, 0, notifier);
    endspecify
endmodule
`endcelldefine
