// Routed netlist of the block against the counter's RTL, in lockstep at the SDC's 20 ns period.
// Inputs move 4 ns after each rising edge, as the SDC's input delay has them, and both designs
// are compared at every falling edge.

`timescale 1ns/1ps

module aon_counter_bench;

    localparam real PERIOD = 20.0;
    localparam real INPUT_DELAY = 4.0;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg clear = 1'b0;
    reg enable = 1'b0;

    wire [15:0] count;
    wire terminal;
    wire [15:0] expected_count;
    wire expected_terminal;

    aon_counter_top routed (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(enable), .count(count), .terminal(terminal)
    );

    aon_counter reference (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(enable),
        .count(expected_count), .terminal(expected_terminal)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer compared = 0;
    integer failures = 0;
    integer wraps = 0;
    integer terminals = 0;
    reg [15:0] last_count = 16'h0000;

    always @(negedge clk) begin
        compared = compared + 1;
        if (count !== expected_count || terminal !== expected_terminal) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("FAIL at %0t ns: count %h terminal %b, expected %h and %b",
                         $time, count, terminal, expected_count, expected_terminal);
        end
        if (terminal === 1'b1)
            terminals = terminals + 1;
        if (last_count == 16'hffff && count == 16'h0000 && rst_n && !clear)
            wraps = wraps + 1;
        last_count = count;
    end

    task step_inputs(input next_rst_n, input next_clear, input next_enable);
        begin
            @(posedge clk);
            #(INPUT_DELAY);
            rst_n = next_rst_n;
            clear = next_clear;
            enable = next_enable;
        end
    endtask

    task expect_count(input [15:0] value, input [8*24-1:0] what);
        begin
            @(negedge clk);
            #1;
            if (count !== value) begin
                failures = failures + 1;
                $display("FAIL %0s: count %h, expected %h", what, count, value);
            end
        end
    endtask

    integer cycle;

    // a limit in simulated time, past the sequence's end at about 2.6 ms
    initial begin
        #3000000;
        $display("FAIL the bench ran past 3 ms");
        $finish;
    end

    initial begin
        // Power-on reset, ten counts, a pause and a synchronous clear. Each step's inputs are
        // taken at the next rising edge.
        repeat (3) step_inputs(1'b0, 1'b0, 1'b0);
        expect_count(16'h0000, "under reset");
        step_inputs(1'b1, 1'b0, 1'b1);
        repeat (10) step_inputs(1'b1, 1'b0, 1'b1);
        expect_count(16'd10, "after ten counts");
        repeat (3) step_inputs(1'b1, 1'b0, 1'b0);
        expect_count(16'd11, "enable low");
        step_inputs(1'b1, 1'b1, 1'b1);
        step_inputs(1'b1, 1'b0, 1'b1);
        expect_count(16'h0000, "clear over enable");

        // a whole turn and a little more, through the wrap
        for (cycle = 0; cycle < 65536 + 20; cycle = cycle + 1)
            step_inputs(1'b1, 1'b0, 1'b1);

        // enable low at 16'hffff holds the count and keeps terminal low
        while (count != 16'hfffe)
            step_inputs(1'b1, 1'b0, 1'b1);
        step_inputs(1'b1, 1'b0, 1'b0);
        repeat (2) step_inputs(1'b1, 1'b0, 1'b0);

        // the asynchronous reset in the middle of a period
        step_inputs(1'b1, 1'b0, 1'b1);
        #(PERIOD / 2 - INPUT_DELAY + 2.0);
        rst_n = 1'b0;
        #3;
        if (count !== 16'h0000 || expected_count !== 16'h0000) begin
            failures = failures + 1;
            $display("FAIL asynchronous reset: count %h", count);
        end
        step_inputs(1'b1, 1'b0, 1'b1);
        repeat (3) step_inputs(1'b1, 1'b0, 1'b1);

        if (wraps < 1) begin
            failures = failures + 1;
            $display("FAIL the count never wrapped from ffff to 0");
        end
        if (terminals < 1) begin
            failures = failures + 1;
            $display("FAIL terminal never rose");
        end
        if (failures == 0)
            $display("PASS %0d falling edges compared, %0d wraps, terminal high at %0d", compared, wraps, terminals);
        else
            $display("FAIL %0d failures in %0d falling edges", failures, compared);
        $finish;
    end

endmodule
