// 16-bit counter of the always-on domain.
// The power-on reset rst_n clears the count asynchronously. While clear is high the count
// goes to zero at the next clock, and otherwise it counts up by one on each clock while
// enable is high, wrapping from 16'hffff to zero. terminal is high while the count stands at
// 16'hffff and enable is high, so it marks the clock at which the count wraps.

module aon_counter (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        clear,
    input  wire        enable,
    output reg  [15:0] count,
    output wire        terminal
);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 16'h0000;
        else if (clear)
            count <= 16'h0000;
        else if (enable)
            count <= count + 16'h0001;
    end

    assign terminal = enable && (count == 16'hffff);

endmodule
