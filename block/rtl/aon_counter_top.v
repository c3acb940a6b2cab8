// The demonstrator block: the always-on counter and the hand-placed row cells

module aon_counter_top (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        clear,
    input  wire        enable,
    output wire [15:0] count,
    output wire        terminal
);

    aon_counter counter (
        .clk      (clk),
        .rst_n    (rst_n),
        .clear    (clear),
        .enable   (enable),
        .count    (count),
        .terminal (terminal)
    );

    aon_cells cells (
        .rst_n (rst_n)
    );

endmodule
