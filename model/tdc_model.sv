`timescale 1ns/1fs
// Flash TDC and early/late arbiter. Bit k reads high when div_clk was high at
// the stop edge plus the bit's measured threshold, which is (7.5 - k + offset)
// D on a line whose every step is D. A divider edge that passed the whole
// line, or the falling edge of its pulse inside the line, shows as the
// circuit shows it. The arbiter reads early when a divider edge came between
// the previous falling stop edge and 5 D after this rising one; beyond +-8 D
// only its sign counts.
module tdc_model (
    input  logic        stop,
    input  logic        start,
    input  logic        hold,
    output logic [15:0] q,
    output logic        late
);

    import model_pkg::*;

    // stop edge to settled q and late, from the TDC bench (0.8 to 1.5 ns)
    localparam real SETTLE_NS = 1.5;
    localparam real ARBITER_FLIP_STEPS = 5.0;
    localparam int  HISTORY = 8;

    real rise_ns [HISTORY];
    real fall_ns [HISTORY];
    real stop_fall_ns = -1.0e9;

    initial begin
        q = 16'h00FF;
        late = 1'b0;
        for (int k = 0; k < HISTORY; k++) begin
            rise_ns[k] = -1.0e9;
            fall_ns[k] = -1.0e9 + 1.0;
        end
    end

    always @(posedge start) begin
        for (int k = HISTORY - 1; k > 0; k--) begin
            rise_ns[k] = rise_ns[k - 1];
            fall_ns[k] = fall_ns[k - 1];
        end
        rise_ns[0] = $realtime;
        fall_ns[0] = 1.0e12;
    end

    always @(negedge start)
        fall_ns[0] = $realtime;

    always @(negedge stop)
        stop_fall_ns = $realtime;

    // divider level at a time, pulses shorter than the line resolves left out
    function automatic bit level_at(input real t_ns, input real pulse_ns);
        for (int k = 0; k < HISTORY; k++)
            if (rise_ns[k] <= t_ns && t_ns < fall_ns[k] && fall_ns[k] - rise_ns[k] >= pulse_ns)
                return 1'b1;
        return 1'b0;
    endfunction

    // the block's parameters at both temperature ends, read once
    real step_end [2];
    real pulse_end [2];
    real threshold_end [2][16];
    real jitter_sigma_ns;
    bit  ends_filled = 1'b0;

    function automatic void fill_ends();
        for (int side = 0; side < 2; side++) begin
            step_end[side] = value("tdc.step_s", side) * 1.0e9;
            pulse_end[side] = value("tdc.pulse_s", side) * 1.0e9;
            for (int k = 0; k < 16; k++)
                threshold_end[side][k] = value("tdc.thresholds_s", 16 * side + k) * 1.0e9;
        end
        jitter_sigma_ns = noise_on ? value("noise.tdc_jitter_s") * 1.0e9 : 0.0;
        ends_filled = 1'b1;
    endfunction

    real         step_ns;
    real         pulse_ns;
    real         threshold_ns [16];
    real         latest_ns;
    int          table_version = -1;
    real         jitter_ns;
    real         stop_ns;
    real         window_open_ns;
    logic [15:0] taps;
    logic        early;

    always @(posedge stop) begin
        stop_ns = $realtime;
        window_open_ns = stop_fall_ns;
        if (!ends_filled)
            fill_ends();
        if (table_version != temp_version) begin
            step_ns = interpolate(step_end[0], step_end[1]);
            pulse_ns = interpolate(pulse_end[0], pulse_end[1]);
            latest_ns = 8.0 * step_ns;
            for (int k = 0; k < 16; k++) begin
                threshold_ns[k] = interpolate(threshold_end[0][k], threshold_end[1][k]);
                if (threshold_ns[k] > latest_ns)
                    latest_ns = threshold_ns[k];
            end
            table_version = temp_version;
        end
        jitter_ns = noise_on ? jitter_sigma_ns * gauss(STREAM_TDC) : 0.0;
        #(latest_ns);

        // jitter of the line and the divider moves the divider's edges
        for (int k = 0; k < 16; k++)
            taps[k] = level_at(stop_ns + threshold_ns[k] - jitter_ns, pulse_ns);
        early = 1'b0;
        for (int k = 0; k < HISTORY; k++)
            if (rise_ns[k] + jitter_ns > window_open_ns
                    && rise_ns[k] + jitter_ns <= stop_ns + ARBITER_FLIP_STEPS * step_ns)
                early = 1'b1;

        #(SETTLE_NS - latest_ns);
        q = hold ? 16'h00FF : taps;
        late = hold ? 1'b0 : !early;
    end

endmodule
