`timescale 1ns/1fs
// Static /8 from the tap. Each half period of fclk is four input cycles. Inside
// an input period outside the measured range, a half counts three cycles
// below the range and five above it, as a flop that loses or misses an edge.
module caldiv_model (
    input  logic ck,
    output logic fclk
);

    import model_pkg::*;

    // ck to fclk, from the caldiv bench (0.34 to 0.55 ns)
    localparam real DELAY_NS = 0.45;

    // a pause longer than this is a stopped ring, not a slow input
    localparam real RESTART_NS = 10.0;

    real previous_ns = -1.0e9;
    real period_ns;
    real f_in;
    int  count = 0;
    int  length = 4;
    int  miscounts = 0;
    logic level = 1'b0;

    real range_end [2][2];
    bit  ends_filled = 1'b0;

    function automatic real range_edge(input bit top);
        if (!ends_filled) begin
            for (int side = 0; side < 2; side++) begin
                range_end[0][side] = value("caldiv.fmin_hz", side);
                range_end[1][side] = value("caldiv.fmax_hz", side);
            end
            ends_filled = 1'b1;
        end
        return interpolate(range_end[top][0], range_end[top][1]);
    endfunction

    initial fclk = 1'b0;

    always @(posedge ck) begin
        period_ns = $realtime - previous_ns;
        previous_ns = $realtime;
        if (count == 0) begin
            length = 4;
            if (period_ns < RESTART_NS) begin
                f_in = 1.0e9 / period_ns;
                if (f_in < range_edge(1'b0))
                    length = 3;
                else if (f_in > range_edge(1'b1))
                    length = 5;
                if (length != 4)
                    miscounts++;
            end
        end
        count++;
        if (count >= length) begin
            count = 0;
            level = ~level;
            fclk <= #(DELAY_NS) level;
        end
    end

endmodule
