// Clocks a pattern through the hv_dfrbp_1 model and checks Q and Q_N after every edge
`timescale 1ns/1ps
module hv_dfrbp_1_bench;
    // a 20 ns clock in eight slots of 2.5 ns, and every output settles within 1 ns
    localparam real slot = 2.5;
    localparam real settle = 1.0;

    // RESET_B is asserted in the middle of the high phase of one cycle and in the middle
    // of the low phase of another, which it holds across the next rising edge
    localparam high_reset = 5;
    localparam low_reset = 10;

    reg [0:15] pattern = 16'b1011_1100_1111_0100;
    reg D, CLK, RESET_B;
    reg expected;
    wire Q, Q_N;
    integer cycle;
    integer checks;
    integer failures;

    hv_dfrbp_1 dut (.Q(Q), .Q_N(Q_N), .D(D), .CLK(CLK), .RESET_B(RESET_B));

    task check;
        input [8*12:1] after;
        begin
            #(settle);
            checks = checks + 1;
            if (Q !== expected || Q_N !== !expected) begin
                $display("FAIL %0.3f ns, %0s: Q=%b Q_N=%b, expected Q=%b", $realtime, after, Q, Q_N, expected);
                failures = failures + 1;
            end
            #(slot - settle);
        end
    endtask

    // delays, from the latest clock rise or reset fall
    realtime clock_rise = 0;
    realtime reset_fall = 0;
    reg last_q = 1'bx;
    reg last_q_n = 1'bx;

    always @(posedge CLK)
        clock_rise = $realtime;
    always @(negedge RESET_B)
        reset_fall = $realtime;

    task report;
        input [8*4:1] output_name;
        input now;
        input before;
        begin
            if ((now === 1'b0 || now === 1'b1) && (before === 1'b0 || before === 1'b1))
                if (reset_fall > clock_rise)
                    $display("DELAY RESET_B %0s %0s %.4f", output_name, now ? "rise" : "fall", $realtime - reset_fall);
                else
                    $display("DELAY CLK %0s %0s %.4f", output_name, now ? "rise" : "fall", $realtime - clock_rise);
        end
    endtask

    always @(Q) begin
        report("Q", Q, last_q);
        last_q = Q;
    end
    always @(Q_N) begin
        report("Q_N", Q_N, last_q_n);
        last_q_n = Q_N;
    end

    initial begin
        checks = 0;
        failures = 0;

        // start in reset, released in the low phase
        D = 0;
        CLK = 0;
        RESET_B = 0;
        expected = 0;
        check("start");
        RESET_B = 1;
        check("RESET_B rise");

        for (cycle = 0; cycle < 16; cycle = cycle + 1) begin
            CLK = 1;
            if (RESET_B)
                expected = D;
            check("CLK rise");
            #(slot);
            if (cycle == high_reset) begin
                RESET_B = 0;
                expected = 0;
                check("RESET_B fall");
            end else if (cycle == low_reset + 1) begin
                RESET_B = 1;
                check("RESET_B rise");
            end else
                #(slot);
            #(slot);

            CLK = 0;
            check("CLK fall");
            D = pattern[cycle];
            check("D change");
            if (cycle == low_reset) begin
                RESET_B = 0;
                expected = 0;
                check("RESET_B fall");
            end else
                #(slot);
            if (cycle == high_reset) begin
                RESET_B = 1;
                check("RESET_B rise");
            end else
                #(slot);
        end

        if (failures == 0)
            $display("PASS %0d checks", checks);
        else
            $display("FAIL %0d of %0d checks", failures, checks);
        $finish;
    end
endmodule
