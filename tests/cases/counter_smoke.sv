// Drives the window counter through three windows with known decision patterns.

`timescale 1ns / 1ps

module counter_smoke;

    logic       clk = 1'b0;
    logic       d = 1'b0;
    logic       rst = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] threshold = 6'd10;
    logic [5:0] count;
    logic       touch;
    logic       ready;
    int         errors = 0;

    window_counter dut (.*);

    always #500 clk = ~clk;

    // One window: a reset cycle, then 32 decisions, d high in the first `ones` cycles
    task automatic window(input int ones);
        @(posedge clk) rst <= 1'b1;
        d <= 1'b0;
        for (int cycle = 1; cycle <= 32; cycle++) begin
            @(posedge clk) rst <= 1'b0;
            d <= (cycle <= ones);
        end
    endtask

    task automatic expect_outputs(input int want_count, input logic want_touch, input logic want_ready);
        if (count !== want_count[5:0] || touch !== want_touch || ready !== want_ready) begin
            $display("counter_smoke: count %0d touch %b ready %b, expected %0d %b %b",
                     count, touch, ready, want_count, want_touch, want_ready);
            errors++;
        end
    endtask

    initial begin
        #1200 rst_n = 1'b1;
        expect_outputs(0, 1'b0, 1'b0);

        window(12);
        @(posedge clk) rst <= 1'b1;
        @(posedge clk);
        expect_outputs(12, 1'b1, 1'b1);

        window(7);
        window(32);
        @(posedge clk) rst <= 1'b1;
        @(posedge clk);
        expect_outputs(32, 1'b1, 1'b1);

        threshold = 6'd33;
        #1 expect_outputs(32, 1'b0, 1'b1);

        rst_n = 1'b0;
        #1 expect_outputs(0, 1'b0, 1'b0);

        if (errors == 0) $display("counter_smoke: pass");
        else $display("counter_smoke: fail, %0d errors", errors);
        $finish;
    end

endmodule
