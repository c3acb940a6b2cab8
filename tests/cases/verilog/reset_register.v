// A 4-bit register with an active-low asynchronous reset, for dfflibmap
module reset_register (
    input clk,
    input reset_n,
    input [3:0] d,
    output reg [3:0] q
);
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 4'b0000;
        else
            q <= d;
endmodule
