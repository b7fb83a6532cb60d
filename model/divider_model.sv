`timescale 1ns/1fs
// 4/5 prescaler and P/S counters, N = 4P + S. Of the P prescaler cycles in a
// divider period the first S divide by 5, and div_clk is high for the first
// prescaler cycle. Each load has a measured band of input frequency. A
// prescaler cycle whose input lies below the selected load's band counts one
// cycle short (the held state decays and flips early) and above it one cycle
// long (the latch misses an edge). The counters hold while div_rst is high,
// and the first divider edge comes N input cycles after its release.
module divider_model (
    input  logic       ck,
    input  logic [2:0] p,
    input  logic [1:0] s,
    input  logic       load_sel,
    input  logic       div_rst,
    output logic       div_clk
);

    import model_pkg::*;

    localparam real RESTART_NS = 10.0;

    real previous_ns = -1.0e9;
    real period_ns;
    real f_in;
    real f_low;
    real f_high;
    int  left = 0;
    int  index = 0;
    int  length;
    int  miscounts = 0;
    bit  started = 1'b0;

    initial div_clk = 1'b0;

    function automatic string load_name();
        return load_sel ? "lo" : "hi";
    endfunction

    // windows of both loads at both temperature ends, read once
    real window_end [2][2][2];
    bit  ends_filled = 1'b0;

    function automatic real window_edge(input bit lo, input bit top);
        if (!ends_filled) begin
            for (int side = 0; side < 2; side++) begin
                window_end[0][0][side] = value("divider.hi.fmin_hz", side);
                window_end[0][1][side] = value("divider.hi.fmax_hz", side);
                window_end[1][0][side] = value("divider.lo.fmin_hz", side);
                window_end[1][1][side] = value("divider.lo.fmax_hz", side);
            end
            ends_filled = 1'b1;
        end
        return interpolate(window_end[lo][top][0], window_end[lo][top][1]);
    endfunction

    always @(posedge ck) begin
        period_ns = $realtime - previous_ns;
        previous_ns = $realtime;

        if (div_rst === 1'b1 || p < 3'd4 || p > 3'd6) begin
            div_clk <= 1'b0;
            started = 1'b0;
        end else begin
            if (!started) begin
                // released: start inside prescaler cycle 0 with no pulse
                started = 1'b1;
                index = 0;
                left = (s != 2'd0) ? 5 : 4;
            end
            left--;
            if (left == 0) begin
                index = (index + 1 == int'(p)) ? 0 : index + 1;
                length = (index < int'(s)) ? 5 : 4;

                // window of the selected load at the present temperature
                if (period_ns < RESTART_NS) begin
                    f_in = 1.0e9 / period_ns;
                    f_low = window_edge(load_sel, 1'b0);
                    f_high = window_edge(load_sel, 1'b1);
                    if (f_in < f_low || f_in > f_high) begin
                        length = length + (f_in < f_low ? -1 : 1);
                        miscounts++;
                        if (divider_armed)
                            fail("divider_window", $sformatf(
                                "input %.4f GHz outside load %s window %.4f to %.4f GHz at %.1f C",
                                f_in * 1.0e-9, load_name(), f_low * 1.0e-9, f_high * 1.0e-9, temp_c));
                    end
                end
                left = length;
                if (index == 0)
                    div_clk <= 1'b1;
                else if (index == 1)
                    div_clk <= 1'b0;
            end
        end
    end

endmodule
