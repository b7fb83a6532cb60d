`timescale 1ns/1fs
// Ring DCO. The frequency comes from the measured band tables at fine 0 and
// 127, spread over the fine code by the fine curve of the nearest measured
// curve bands, plus the measured size of each dither unit that is on, taken
// from the curve bands in the same way, all interpolated in temperature. The
// phase is kept as an absolute edge time in a real, so the 1 fs rounding of
// each delay never accumulates. A code change takes effect at the next half
// period, well inside the settling of the real bank switches.
module dco_model (
    input  logic       en,
    input  logic [6:0] band_t,
    input  logic [1:0] band_m,
    input  logic [6:0] fine,
    input  logic [2:0] dith,
    output logic       clk
);

    import model_pkg::*;

    // band tables at the present temperature
    real f_fine0 [32];
    real f_fine127 [32];
    real white_c_s;
    real flicker_hz3;
    int  table_version = -1;

    // The tables at both temperature ends, filled once. A ramp moves the
    // temperature at every reference edge, and looking each value up by name
    // there made the ramps three times slower than the other runs.
    real f_fine0_end [2][32];
    real f_fine127_end [2][32];
    real fine_share_end [2][32][128];
    real dither_end [2][32][3];
    real white_end [2];
    real flicker_end [2];
    bit  ends_filled = 1'b0;

    // Curve bands and the weights that make every band's curve from them: a
    // band between two curve bands is linear between them, one outside them
    // takes the nearest.
    int  curve_bands;
    int  lower_curve [32];
    real upper_weight [32];

    function automatic void band_weights();
        int  upper;
        real low;
        real high;
        curve_bands = int'(model_pkg::count["dco.curve_bands"]);
        for (int band = 0; band < 32; band++) begin
            upper = 0;
            while (upper < curve_bands - 1 && value("dco.curve_bands", upper) < real'(band))
                upper++;
            high = value("dco.curve_bands", upper);
            if (upper == 0 || high <= real'(band)) begin
                lower_curve[band] = upper;
                upper_weight[band] = 0.0;
            end else begin
                low = value("dco.curve_bands", upper - 1);
                lower_curve[band] = upper - 1;
                upper_weight[band] = (real'(band) - low) / (high - low);
            end
        end
    endfunction

    function automatic void fill_ends();
        band_weights();
        for (int side = 0; side < 2; side++) begin
            for (int band = 0; band < 32; band++) begin
                for (int unit = 0; unit < 3; unit++)
                    dither_end[side][band][unit] = band_mix("dco.dither_lsb", side, band, 3, unit);
                f_fine0_end[side][band]   = value("dco.f_fine0_hz", 32 * side + band);
                f_fine127_end[side][band] = value("dco.f_fine127_hz", 32 * side + band);
            end
            fill_shares(side);
            if (noise_on) begin
                white_end[side] = value("noise.dco_white_c_s", side);
                flicker_end[side] = value("noise.dco_flicker_hz3", side);
            end
        end
        ends_filled = 1'b1;
    endfunction

    // one entry of a table with a row for each curve band, mixed for a band
    function automatic real band_mix(input string name, input int side, input int band, input int width,
                                     input int column);
        int  lower;
        int  upper;
        real weight;
        lower = lower_curve[band];
        weight = upper_weight[band];
        upper = weight > 0.0 ? lower + 1 : lower;
        return (1.0 - weight) * value(name, (side * curve_bands + lower) * width + column)
             + weight * value(name, (side * curve_bands + upper) * width + column);
    endfunction

    // The tables are filled in one process of their own, once the parameters
    // are in: a call from each place that refreshes them put one inlined copy
    // of every fill loop there and made the build eight times larger.
    initial begin
        wait (loaded);
        fill_ends();
    end

    function automatic void refresh();
        for (int band = 0; band < 32; band++) begin
            f_fine0[band]   = interpolate(f_fine0_end[0][band], f_fine0_end[1][band]);
            f_fine127[band] = interpolate(f_fine127_end[0][band], f_fine127_end[1][band]);
        end
        if (noise_on) begin
            white_c_s   = interpolate(white_end[0], white_end[1]);
            flicker_hz3 = interpolate(flicker_end[0], flicker_end[1]);
        end
        table_version = temp_version;
    endfunction

    // share of f(127) - f(0) at every code of every band at one temperature
    // end, linear between the measured codes
    function automatic void fill_shares(input int side);
        int  points;
        int  segment;
        real code_lo;
        real code_hi;
        real share_lo;
        real share_hi;
        points = int'(model_pkg::count["dco.fine_codes"]);
        for (int band = 0; band < 32; band++) begin
            segment = 0;
            for (int code = 0; code < 128; code++) begin
                while (real'(code) > value("dco.fine_codes", segment + 1))
                    segment++;
                code_lo  = value("dco.fine_codes", segment);
                code_hi  = value("dco.fine_codes", segment + 1);
                share_lo = band_mix("dco.fine_curve", side, band, points, segment);
                share_hi = band_mix("dco.fine_curve", side, band, points, segment + 1);
                fine_share_end[side][band][code] = share_lo
                    + (share_hi - share_lo) * (real'(code) - code_lo) / (code_hi - code_lo);
            end
        end
    endfunction

    function automatic real fine_share(input int band, input int code);
        return interpolate(fine_share_end[0][band][code], fine_share_end[1][band][code]);
    endfunction

    // fine steps of the dither units that are on, in mean LSBs of the band
    function automatic real dither_value(input int band, input logic [2:0] bits);
        real sum;
        sum = 0.0;
        for (int unit = 0; unit < 3; unit++)
            if (bits[unit])
                sum += interpolate(dither_end[0][band][unit], dither_end[1][band][unit]);
        return sum;
    endfunction

    // Mean of the dither over a fraction of a fine step, as rtl/pll_dither.sv
    // makes it: the fraction's top two bits pick a pair of levels, and the
    // rest is the share of time on the upper one.
    function automatic real dither_mean(input int band, input real fraction);
        int  pair;
        real share;
        logic [2:0] lower;
        logic [2:0] upper;
        pair = int'($floor(4.0 * fraction));
        if (pair > 3)
            pair = 3;
        share = 4.0 * fraction - real'(pair);
        case (pair)
            0:       {lower, upper} = {3'b000, 3'b001};
            1:       {lower, upper} = {3'b001, 3'b011};
            2:       {lower, upper} = {3'b100, 3'b101};
            default: {lower, upper} = {3'b101, 3'b111};
        endcase
        return (1.0 - share) * dither_value(band, lower) + share * dither_value(band, upper);
    endfunction

    // band code from the bank bits: 31 - connected units
    function automatic int band_code();
        int units;
        units = 8 * int'(band_m[0]) + 16 * int'(band_m[1]);
        for (int k = 0; k < 7; k++)
            units += int'(band_t[k]);
        return 31 - units;
    endfunction

    // frequency for a band, a whole fine code and the dither in mean fine steps
    function automatic real code_frequency(input int band, input int code, input real dither);
        return f_fine0[band] + (f_fine127[band] - f_fine0[band]) * (fine_share(band, code) + dither / 127.0);
    endfunction

    // Mean slope over one LSB either side of a fine word, with its fraction on
    // the dither: the small-signal gain that the loop works against
    function automatic real word_frequency(input int band, input real word);
        int  code;
        real fraction;
        code = int'($floor(word));
        if (code < 0)
            code = 0;
        if (code > 127)
            code = 127;
        fraction = word - real'(code);
        return code_frequency(band, code, dither_mean(band, fraction));
    endfunction

    function automatic real slope_hz(input real word);
        if (table_version != temp_version)
            refresh();
        return (word_frequency(band_code(), word + 1.0) - word_frequency(band_code(), word - 1.0)) / 2.0;
    endfunction

    // 1/f frequency noise from first-order sections, three to a decade from
    // 1 kHz to 10 MHz. Sections of equal variance s^2 at a pole ratio r sum
    // to s^2 / (f ln r), so s^2 = k ln r gives S_y(f) = k / f.
    localparam int SECTIONS = 13;
    localparam int FLICKER_HALVES = 32;

    real flicker_pole [SECTIONS];
    real flicker_state [SECTIONS];
    real flicker_y = 0.0;
    real flicker_updated = 0.0;
    int  flicker_count = 0;
    bit  flicker_started = 1'b0;

    function automatic real flicker_sigma();
        // S_phi = k / f^3 at 1.2 GHz is S_y = k / (1.2e9^2 f)
        return $sqrt(flicker_hz3 / (1.2e9 * 1.2e9) * $ln(10.0) / 3.0);
    endfunction

    task automatic flicker_start();
        real sigma;
        sigma = flicker_sigma();
        flicker_y = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            flicker_pole[k]  = 1.0e3 * 10.0 ** (real'(k) / 3.0);
            flicker_state[k] = sigma * gauss(STREAM_DCO_FLICKER);
            flicker_y += flicker_state[k];
        end
        flicker_updated = $realtime;
        flicker_started = 1'b1;
    endtask

    task automatic flicker_step();
        real sigma;
        real step_s;
        real decay;
        sigma = flicker_sigma();
        step_s = ($realtime - flicker_updated) * 1.0e-9;
        flicker_updated = $realtime;
        flicker_y = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            decay = $exp(-6.283185307179586 * flicker_pole[k] * step_s);
            flicker_state[k] = decay * flicker_state[k]
                             + $sqrt(1.0 - decay * decay) * sigma * gauss(STREAM_DCO_FLICKER);
            flicker_y += flicker_state[k];
        end
    endtask

    // ring
    real frequency_hz = 0.0;
    real next_edge_ns = 0.0;
    real half_s;
    real cycles = 0.0;
    int  band = 0;

    initial clk = 1'b0;

    always begin
        if (!ends_filled)
            wait (ends_filled);
        if (en !== 1'b1) begin
            clk = 1'b0;
            wait (en === 1'b1);
            next_edge_ns = $realtime;
            if (table_version != temp_version)
                refresh();
            if (noise_on)
                flicker_start();
        end
        if (table_version != temp_version)
            refresh();
        if (noise_on && !flicker_started)
            flicker_start();

        band = band_code();
        frequency_hz = code_frequency(band, int'(fine), dither_value(band, dith)) + dco_offset_hz;
        if (noise_on)
            frequency_hz = frequency_hz * (1.0 + flicker_y);
        if (!(frequency_hz > 1.0e8 && frequency_hz < 1.0e10))
            fail("dco_frequency", $sformatf("%g Hz at band %0d, fine %0d", frequency_hz, band, fine));

        // white FM: the half period's own jitter, variance c times its length
        half_s = 0.5 / frequency_hz;
        if (noise_on)
            half_s = half_s + $sqrt(white_c_s * half_s) * gauss(STREAM_DCO_WHITE);
        next_edge_ns = next_edge_ns + half_s * 1.0e9;
        #(next_edge_ns - $realtime);
        clk = ~clk;
        cycles = cycles + 0.5;

        if (noise_on) begin
            flicker_count++;
            if (flicker_count == FLICKER_HALVES) begin
                flicker_count = 0;
                flicker_step();
            end
        end
    end

endmodule
