// Real-number model of the passive sigma-delta modulator with the panel as its summing capacitor.

`timescale 1ns / 1ps

module channel_model #(
    parameter real DECISION_NS = 70.0  // clkc 10 ns after the rising edge, then the latch
) (
    input  logic       clk,
    input  logic       rst,
    input  logic [2:0] code,
    input  real        cp,             // panel electrode, farads
    output logic       d,
    output real        vx,             // summing node after the last share
    output real        trip            // vth plus the comparator offset
);

    real cs [0:7];
    real cpy [0:7];
    real cpx [0:7];
    real offset;
    real avdd;

    // PARAMETERS
    // Every value comes from a plusarg. A missing or unreadable one ends the run with $fatal,
    // so that a table is never printed from a default.
    function automatic real required(input string name);
        string text;
        string rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "channel_model: +%s is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "channel_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        for (int c = 0; c < 8; c++) begin
            cs[c]  = required($sformatf("cs%0d", c));
            cpy[c] = required($sformatf("cpy%0d", c));
            cpx[c] = required($sformatf("cpx%0d", c));
            if (cs[c] <= 0.0 || cpy[c] < 0.0 || cpx[c] < 0.0)
                $fatal(1, "channel_model: code %0d has a negative capacitance or no Cs", c);
        end
        offset = required("offset");
        avdd   = required("avdd");
        if (avdd <= 0.0)
            $fatal(1, "channel_model: +avdd must be positive");
        trip = avdd / 2.0 + offset;
        vx = 0.0;
        d = 1'b0;
    end

    // DECISION
    // The comparator sees the summing node as the last share left it.
    always @(posedge clk)
        d <= #(DECISION_NS) (vx > trip);

    // SHARE
    // Cs and Cpy join x in the low half of the cycle. The reset switch holds x at
    // ground through cycle 0, which gives Vx(0) = 0.
    always @(negedge clk) begin
        real total, gp1, gp2, gp3;
        total = cs[code] + cpy[code] + cp + cpx[code];
        gp1 = (cs[code] + cpy[code]) / total;
        gp2 = cs[code] / total;
        gp3 = (cp + cpx[code]) / total;
        if (rst)
            vx = 0.0;
        else
            vx = gp1 * avdd - gp2 * d * avdd + gp3 * vx;
    end

endmodule
