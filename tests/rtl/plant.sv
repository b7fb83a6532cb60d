`timescale 1ns/1fs
// Behavioural DCO, caldiv, divider and TDC for the closed-loop logic tests
module plant (
    input  logic        ref_clk,
    input  logic [6:0]  band_t,
    input  logic [1:0]  band_m,
    input  logic [6:0]  fine,
    input  logic [2:0]  dith,
    input  logic        load_sel,
    input  logic [2:0]  p,
    input  logic [1:0]  s,
    input  logic        div_rst,
    input  logic        dco_en,
    output logic        fclk,
    output logic        div_clk,
    output logic [15:0] q,
    output logic        late
);

    // DCO: f = (1 / (period_fast + unit_delay units) + kf (x(fine) - x(64) + dither)) (1 + drift),
    // where x is the fine position in mean LSBs
    real period_fast = 0.640;          // ns, band 31 at mid fine
    real unit_delay = 0.0365;          // ns a capacitor unit
    real kf_at_1g2 = 1.6e6;            // Hz a mean fine LSB at 1.2 GHz, scaling with f
    real dither_unit = 1.0;            // scale of the dither units, nominally 1/4, 1/4 and 1/2 LSB
    real drift = 0.0;                  // relative frequency offset, for ramps

    // The fine step in mean LSBs is fine_low below fine 16 and fine_high from
    // 112 up, linear between. The DCO's bank has about 1.2 and 0.8.
    real fine_low = 1.0;
    real fine_high = 1.0;

    // divider windows (Hz) per load, outside which it divides by N + 1
    real load_min [2] = '{0.45e9, 0.60e9};
    real load_max [2] = '{1.40e9, 1.60e9};
    bit  divider_dead = 1'b0;

    // TDC
    real step_ns = 0.028;

    initial begin
        fclk = 1'b0;
        div_clk = 1'b0;
        q = 16'h00FF;
        late = 1'b0;
    end

    function automatic int units_of(input logic [6:0] thermometer, input logic [1:0] binary);
        int n;
        n = 8 * int'(binary);
        for (int k = 0; k < 7; k++)
            n += int'(thermometer[k]);
        return n;
    endfunction

    function automatic real band_frequency(input int units);
        return 1.0 / (period_fast + unit_delay * real'(units)) * 1.0e9;
    endfunction

    // fine position of a code, in mean LSBs, 0 at code 0 and 127 at code 127
    function automatic real fine_raw(input real code);
        if (code <= 16.0)
            return fine_low * code;
        if (code <= 112.0)
            return 16.0 * fine_low + fine_low * (code - 16.0) + (fine_high - fine_low) * (code - 16.0) ** 2 / 192.0;
        return 16.0 * fine_low + 48.0 * (fine_low + fine_high) + fine_high * (code - 112.0);
    endfunction

    function automatic real fine_position(input real code);
        return 127.0 * fine_raw(code) / fine_raw(127.0);
    endfunction

    // the code at a fine position, by bisection
    function automatic real fine_code(input real position);
        real low;
        real high;
        real middle;
        low = -64.0;
        high = 192.0;
        for (int k = 0; k < 48; k++) begin
            middle = 0.5 * (low + high);
            if (fine_position(middle) < position)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // the fine offset from mid code, worked out again only when the code or
    // the bend changes
    logic [6:0] offset_code = 7'd64;
    real        offset_low = 1.0;
    real        offset_high = 1.0;
    real        fine_offset = 0.0;

    function automatic real dco_frequency();
        real band_hz;
        real units_on;
        if (fine !== offset_code || fine_low != offset_low || fine_high != offset_high) begin
            offset_code = fine;
            offset_low = fine_low;
            offset_high = fine_high;
            fine_offset = fine_position(real'(fine)) - fine_position(64.0);
        end
        band_hz = band_frequency(units_of(band_t, band_m));
        units_on = 0.25 * real'(dith[0]) + 0.25 * real'(dith[1]) + 0.5 * real'(dith[2]);
        return (band_hz + kf_at_1g2 * band_hz / 1.2e9 * (fine_offset + dither_unit * units_on))
               * (1.0 + drift);
    endfunction

    real frequency = 1.0e9;

    // DCO edges, caldiv and divider
    int      div_count = 0;
    int      pulse_left = 0;
    int      fclk_count = 0;
    int      ratio;
    realtime rise_time [4] = '{-1.0e6, -1.0e6, -1.0e6, -1.0e6};
    realtime fall_time [4] = '{-1.0e6, -1.0e6, -1.0e6, -1.0e6};

    task automatic dco_edge();
        ratio = 4 * int'(p) + int'(s);
        if (frequency < load_min[load_sel] || frequency > load_max[load_sel])
            ratio = ratio + 1;
        if (div_rst || divider_dead) begin
            div_count = 0;
        end else begin
            div_count++;
            if (div_count >= ratio) begin
                div_count = 0;
                rise_time = '{$realtime, rise_time[0], rise_time[1], rise_time[2]};
                fall_time = '{1.0e6, fall_time[0], fall_time[1], fall_time[2]};
                pulse_left = 4;
                div_clk = 1'b1;
            end
        end
        if (pulse_left > 0) begin
            pulse_left--;
            if (pulse_left == 0) begin
                fall_time[0] = $realtime;
                div_clk = 1'b0;
            end
        end
        fclk_count++;
        if (fclk_count == 4) begin
            fclk_count = 0;
            fclk = ~fclk;
        end
    endtask

    always begin
        if (dco_en !== 1'b1)
            @(posedge dco_en);
        frequency = dco_frequency();
        #(1.0e9 / frequency);
        if (dco_en === 1'b1)
            dco_edge();
    end

    // TDC: taps of the divider pulse at the sampling instant, and the arbiter
    function automatic bit divider_high(input realtime t);
        for (int k = 0; k < 4; k++)
            if (rise_time[k] <= t && t < fall_time[k])
                return 1'b1;
        return 1'b0;
    endfunction

    realtime ref_edge = 0.0;
    real     phase_error = 0.0;    // divider edge minus reference edge, ns
    bit      phase_valid = 1'b0;

    always @(posedge ref_clk) begin
        realtime sample;
        realtime nearest;
        ref_edge = $realtime;
        #8.0;
        sample = ref_edge + 7.5 * step_ns;
        for (int k = 0; k < 16; k++)
            q[k] = divider_high(sample - k * step_ns);
        nearest = rise_time[0];
        for (int k = 1; k < 4; k++)
            if ((rise_time[k] - ref_edge) ** 2 < (nearest - ref_edge) ** 2)
                nearest = rise_time[k];
        late = nearest > ref_edge;
        phase_error = nearest - ref_edge;
        phase_valid = nearest > 0.0;
    end

endmodule
