// Counts the modulator's one-decisions over each 33-cycle window and raises the touch flag.

`timescale 1ns / 1ps

module window_counter (
    input  logic       clk,        // shifted modulator clock
    input  logic       d,          // shifted comparator decision
    input  logic       rst,        // shifted window reset, high for cycle 0
    input  logic       rst_n,
    input  logic [5:0] threshold,
    output logic [5:0] count,
    output logic       touch,
    output logic       ready
);

    localparam logic [5:0] DECISIONS = 6'd32;

    logic [5:0] ones;
    logic [5:0] cycles;
    logic       counting;

    // Decision and reset are sampled on the falling edge, half a cycle after the
    // comparator has decided. A window is registered only after exactly 32 decisions.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones     <= '0;
            cycles   <= '0;
            counting <= 1'b0;
            count    <= '0;
            ready    <= 1'b0;
        end else if (rst) begin
            if (counting && cycles == DECISIONS) begin
                count <= ones;
                ready <= 1'b1;
            end
            ones     <= '0;
            cycles   <= '0;
            counting <= 1'b1;
        end else if (counting && cycles != DECISIONS) begin
            ones   <= ones + {5'd0, d};
            cycles <= cycles + 6'd1;
        end
    end

    assign touch = ready && (count >= threshold);

endmodule
