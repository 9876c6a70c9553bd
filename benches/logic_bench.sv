// Checks the window counter's count, touch and ready against the model's own decisions.

`timescale 1ns / 1ps

module logic_bench;

    localparam real SHIFT_NS = 40.0;   // the counter samples 540 ns after the rising edge
    localparam int  WINDOWS = 80;

    logic       clk = 1'b0;
    logic       rst = 1'b0;
    logic [2:0] code = 3'd2;
    real        cp = 20.0e-12;
    logic       rst_n = 1'b0;
    logic [5:0] threshold = 6'd10;
    logic       d;
    real        vx;
    real        trip;
    logic [5:0] count;
    logic       touch;
    logic       ready;

    readout_model #(.SHIFT_NS(SHIFT_NS)) readout (.*);

    always #500 clk = ~clk;

    // EXPECTATION
    int  cycle = -1;                   // cycle of the window being driven
    int  tally = 0;                    // model decisions of cycles 1 to 32
    int  last_tally = 0;
    int  last_length = 0;
    bit  armed = 1'b0;                 // rst_n high since this window's cycle 0 was sampled
    int  want_count = 0;
    bit  want_ready = 1'b0;
    bit  done = 1'b0;
    int  seed = 7;

    int  checks = 0;
    int  failures = 0;
    int  registered = 0;
    int  touched = 0;
    int  untouched = 0;
    int  resets = 0;

    task automatic check(input string where);
        logic want_touch;
        want_touch = want_ready && (want_count >= threshold);
        checks++;
        if (want_ready && ready === 1'b1 && touch === want_touch) begin
            if (want_touch) touched++;
            else untouched++;
        end
        if (count !== want_count[5:0] || ready !== want_ready || touch !== want_touch) begin
            failures++;
            $display("logic_bench: %s at %0d ns: count %0d ready %b touch %b, expected %0d %b %b (threshold %0d)",
                     where, $time, count, ready, touch, want_count, want_ready, want_touch, threshold);
        end
    endtask

    // Offsets within a cycle at which a disturbance may land. They stay clear of the
    // counter's sampling, 540 ns after the rising edge, and of the bench's own update
    // 160 ns after it, so that the expectation never races the counter.
    function automatic int quiet_offset();
        int slot;
        slot = $unsigned($random(seed)) % 650;
        return slot < 450 ? 50 + slot : 750 + (slot - 450);
    endfunction

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // Decisions are read late in the cycle, straight from the model.
    always @(posedge clk) begin
        #900;
        if ($isunknown(d)) begin
            failures++;
            $display("logic_bench: model decision unknown at %0d ns", $time);
        end
        if (cycle >= 1 && cycle <= 32)
            tally += d;
    end

    // Registration of the last window and the per-cycle check
    always @(posedge clk) begin
        #700;
        if (cycle == 0) begin
            if (armed && last_length == 33) begin
                want_count = last_tally;
                want_ready = 1'b1;
                registered++;
            end
            armed = rst_n;
        end
        if (cycle >= 0)
            check("cycle");
    end

    // DRIVER
    task automatic window(input int length, input int window_code, input real panel_pf);
        @(posedge clk);
        rst <= 1'b1;
        code <= window_code[2:0];
        cp <= panel_pf * 1.0e-12;
        last_tally = tally;
        last_length = cycle + 1;
        tally = 0;
        cycle = 0;
        for (int n = 1; n < length; n++) begin
            @(posedge clk);
            rst <= 1'b0;
            cycle = n;
        end
    endtask

    initial begin
        real panel_pf;
        int  length;

        repeat (2) @(posedge clk);
        #300 rst_n = 1'b1;
        @(posedge clk);

        // Fixed panels first, then random ones; every ninth window is cut short
        window(33, 2, 10.0);
        window(33, 2, 21.0);
        window(33, 2, 50.0);
        window(33, 0, 10.0);
        window(33, 7, 50.0);
        for (int w = 5; w < WINDOWS; w++) begin
            panel_pf = 10.0 + 40.0 * ($unsigned($random(seed)) % 4001) / 4000.0;
            length = (w % 9 == 8) ? pick(2, 32) : 33;
            window(length, pick(0, 7), panel_pf);
        end
        window(33, 2, 20.0);
        window(2, 2, 20.0);
        #900;
        done = 1'b1;

        // A bench that registered few windows or never saw both flag levels checks too little.
        if (registered < WINDOWS / 2 || touched == 0 || untouched == 0) begin
            failures++;
            $display("logic_bench: too little covered: %0d windows registered, touch seen %0d high and %0d low",
                     registered, touched, untouched);
        end
        $display("logic_bench: %0d checks, %0d windows registered, %0d rst_n pulses, touch %0d high and %0d low",
                 checks, registered, resets, touched, untouched);
        $display("failures = %0d", failures);
        $finish;
    end

    // DISTURBANCES
    // rst_n pulses, some within cycle 0, released early in a cycle
    initial begin
        @(posedge rst_n);
        while (!done) begin
            repeat (pick(40, 200)) @(posedge clk);
            if (done) break;
            #(quiet_offset());
            rst_n = 1'b0;
            armed = 1'b0;
            want_count = 0;
            want_ready = 1'b0;
            resets++;
            #1 check("rst_n asserted");
            repeat (pick(0, 2)) @(posedge clk);
            @(posedge clk);
            #(pick(100, 400));
            rst_n = 1'b1;
            #1 check("rst_n released");
        end
    end

    // Threshold steps, often onto the expected count or just above it
    initial begin
        int choice;
        @(posedge rst_n);
        while (!done) begin
            repeat (pick(3, 40)) @(posedge clk);
            if (done) break;
            #(quiet_offset());
            choice = pick(0, 3);
            threshold = choice == 0 ? want_count[5:0] : choice == 1 ? want_count[5:0] + 6'd1 : pick(0, 40);
            #1 check("threshold step");
        end
    end

endmodule
