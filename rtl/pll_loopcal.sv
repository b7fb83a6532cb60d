`timescale 1ns/1ps
// Calibrations that run with the loop closed: the loop gain (GAIN_CAL), the
// band steps at cold start (STEP_CAL) and band tracking in lock. GAIN_CAL
// freezes the integrator, offsets the fine word by half an LSB each way and
// times the slide of the divider edge across 12 TDC codes. STEP_CAL and
// tracking switch the band together with a jump of the integrator, and learn
// each step from the settled integrator, as it would be at the cold start.
module pll_loopcal (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               abort,
    input  logic               start_gain,
    input  logic               start_step,
    input  logic               tracking,
    input  logic signed [4:0]  code,
    input  logic               saturated,
    input  logic [22:0]        integ,
    input  logic [4:0]         band_now,
    input  logic [9:0]         counted_down,
    input  logic [9:0]         counted_up,
    input  logic [4:0]         ndiv,
    input  logic [11:0]        fine_span,
    output logic               band_write,
    output logic [4:0]         band_value,
    output logic               jump,
    output logic signed [12:0] jump_amount,
    output logic signed [8:0]  offset,
    output logic               gear_acquire,
    output logic               done,
    output logic               error_set,
    output logic               gain_write,
    output logic [15:0]        gain_value
);

    // cycles
    localparam int LEG_TIMEOUT = 256;
    localparam int ACQUIRE_RUN = 16;
    localparam int STEP_SETTLE = 32;
    localparam int TRACK_WINDOW = 100;

    // fine word offset of half an LSB, in 1/256 LSB
    localparam logic signed [8:0] HALF_LSB = 9'sd128;

    // middle 3/4 of the fine range
    localparam logic [6:0] FINE_FLOOR = 7'd16;
    localparam logic [6:0] FINE_CEILING = 7'd112;

    // steps kept for the 8 transitions below the found band and the 8 above
    localparam int SPAN = 16;
    localparam int CENTRE = 8;

    typedef enum logic [3:0] {
        LOOP_IDLE        = 4'd0,
        GAIN_LEG1        = 4'd1,
        GAIN_LEG2        = 4'd2,
        GAIN_LEG3        = 4'd3,
        GAIN_MATH        = 4'd4,
        STEP_BEGIN       = 4'd5,
        STEP_ISSUE       = 4'd6,
        STEP_ACQUIRE     = 4'd7,
        STEP_SETTLE_WAIT = 4'd8,
        FILL             = 4'd9,
        TRACK_WATCH      = 4'd10,
        TRACK_MOVE       = 4'd11,
        TRACK_NEXT       = 4'd12,
        TRACK_ADJUST     = 4'd13,
        TRACK_NORMAL     = 4'd14
    } phase_t;

    phase_t phase;

    // GAIN_CAL
    logic [8:0] leg_timer;
    logic       armed;
    logic [8:0] leg_count;
    logic [7:0] n_plus;
    logic [7:0] n_minus;

    // STEP_CAL
    typedef enum logic [1:0] {
        LEG_DOWN   = 2'd0,
        LEG_UP     = 2'd1,
        LEG_RETURN = 2'd2
    } leg_t;

    leg_t        leg;
    logic [4:0]  found;
    logic [22:0] integ_found;
    logic [4:0]  near_run;
    logic [5:0]  settle_timer;
    logic [9:0]  learned_down;
    logic [9:0]  learned_up;
    logic        down_learned;
    logic        up_learned;

    // Step tables in 1/16 LSB. Entry i is the step between bands
    // found - 8 + i and found - 7 + i, one table for moves up and one for
    // moves down: a move up switches near fine 112 and a move down near fine
    // 16, and the step in LSBs differs between the two because the fine step
    // differs between bands.
    logic [9:0]      up_steps [SPAN];
    logic [9:0]      down_steps [SPAN];
    logic [SPAN-1:0] up_refined;
    logic [SPAN-1:0] down_refined;
    logic            filled;
    logic [3:0]      fill_index;

    function automatic logic [3:0] entry_of(input logic [4:0] lower_band, input logic [4:0] centre_band);
        logic signed [6:0] offset_from;
        offset_from = $signed({2'b00, lower_band}) - $signed({2'b00, centre_band}) + 7'sd8;
        if (offset_from < 0)
            entry_of = 4'd0;
        else if (offset_from > 7'sd15)
            entry_of = 4'd15;
        else
            entry_of = offset_from[3:0];
    endfunction

    // tracking
    logic        moving_up;
    logic [3:0]  move_index;
    logic [22:0] integ_before;
    logic [22:0] integ_earlier;
    logic [22:0] integ_trend;
    logic        trend_valid;
    logic [6:0]  watch_timer;
    logic [6:0]  move_timer;
    logic [9:0]  step_use;
    logic        step_adjusted;

    // Drift since the cold start, as the fine word would have moved with no
    // band switch (the integrator plus the steps taken, in 1/16 LSB, less its
    // value at the found band). For a DCO whose fine step scales with its
    // frequency, a step scales as 1 - d, and d = -drift_word Kf / f0 where
    // f0 / Kf = 1024 N / (the FLL's count span) LSBs.
    logic signed [14:0] steps_taken;
    logic signed [15:0] drift_word;
    logic signed [15:0] drift_at_switch;
    logic [15:0]        scale;
    logic               scale_ready;

    // code tests
    logic code_near;

    assign code_near = !saturated && code >= -5'sd2 && code <= 5'sd2;

    // integrator differences in 1/16 LSB, rounded
    function automatic logic [9:0] step_from(input logic [22:0] high, input logic [22:0] low);
        logic [23:0] difference;
        logic [11:0] rounded;
        difference = {1'b0, high} - {1'b0, low};
        rounded = 12'((difference + 24'd2048) >> 12);
        if (difference[23])
            step_from = 10'd0;
        else if (rounded > 12'd1023)
            step_from = 10'd1023;
        else
            step_from = rounded[9:0];
    endfunction

    // The integrator keeps following the drift during the settling window, so
    // the trend over the window before the switch is taken off the difference
    function automatic logic [9:0] step_less_trend(input logic [22:0] high, input logic [22:0] low,
                                                   input logic [22:0] trend_high, input logic [22:0] trend_low);
        logic signed [25:0] difference;
        logic signed [25:0] rounded;
        difference = $signed({3'b000, high}) - $signed({3'b000, low})
                   + $signed({3'b000, trend_high}) - $signed({3'b000, trend_low});
        rounded = (difference + 26'sd2048) >>> 12;
        if (rounded < 0)
            step_less_trend = 10'd0;
        else if (rounded > 26'sd1023)
            step_less_trend = 10'd1023;
        else
            step_less_trend = rounded[9:0];
    endfunction

    // Kp (2^-9 LSB) and Ki = Kp/40 (2^-15 LSB) from Kp in 2^-13 LSB
    function automatic logic [15:0] gains_from(input logic [11:0] scaled);
        logic [19:0] kp_full;
        logic [19:0] ki_full;
        kp_full = (20'(scaled) + 20'd8) >> 4;
        ki_full = (20'(scaled) * 20'd205 + 20'd1024) >> 11;
        gains_from[7:0]  = kp_full > 20'd255 ? 8'd255 : (kp_full == 20'd0 ? 8'd1 : kp_full[7:0]);
        gains_from[15:8] = ki_full > 20'd255 ? 8'd255 : (ki_full == 20'd0 ? 8'd1 : ki_full[7:0]);
    endfunction

    // divider: Kp from the two legs, a step predicted from its neighbour by
    // the ratio of the two steps learned at cold start, the drift scale, or a
    // step's change with the drift
    typedef enum logic [1:0] {
        DIVIDE_GAIN  = 2'd0,
        DIVIDE_RATIO = 2'd1,
        DIVIDE_SCALE = 2'd2,
        DIVIDE_DRIFT = 2'd3
    } divide_t;

    divide_t     divide_mode;
    logic        divide_start;
    logic [31:0] divide_dividend;
    logic [15:0] divide_divisor;
    logic [4:0]  divide_bits;
    logic        divide_busy;
    logic        divide_done;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] quotient;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [9:0]  predict_from;
    logic        predict_up;
    logic [9:0]  ratio_num;
    logic [9:0]  ratio_den;
    logic [9:0]  factor_a;
    logic [11:0] factor_b;
    logic [21:0] product;
    logic [8:0]  pair_sum;
    logic [11:0] drift_magnitude;

    pll_divide divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (divide_dividend),
        .divisor  (divide_divisor),
        .bits     (divide_bits),
        .busy     (divide_busy),
        .done     (divide_done),
        .quotient (quotient)
    );

    assign ratio_num = !(down_learned && up_learned) ? 10'd1 : (predict_up ? learned_up : learned_down);
    assign ratio_den = !(down_learned && up_learned) ? 10'd1 : (predict_up ? learned_down : learned_up);
    assign drift_magnitude = drift_at_switch[15] ? (-drift_at_switch > 16'sd4095 ? 12'd4095 : 12'(-drift_at_switch))
                                                 : (drift_at_switch > 16'sd4095 ? 12'd4095 : 12'(drift_at_switch));
    assign factor_a  = divide_mode == DIVIDE_GAIN ? {2'b00, n_plus} : predict_from;
    assign factor_b  = divide_mode == DIVIDE_GAIN ? {4'h0, n_minus}
                     : (divide_mode == DIVIDE_DRIFT ? drift_magnitude : {2'b00, ratio_num});
    assign product   = factor_a * factor_b;
    assign pair_sum  = {1'b0, n_plus} + {1'b0, n_minus};

    always_comb begin
        case (divide_mode)
            DIVIDE_GAIN: begin
                divide_dividend = (32'(product) << 6) - (32'(product) << 2) - (32'(product) << 1)
                                + 32'(pair_sum >> 1);
                divide_divisor  = 16'(pair_sum);
                divide_bits     = 5'd12;
            end
            DIVIDE_RATIO: begin
                divide_dividend = 32'(product) + 32'(ratio_den >> 1);
                divide_divisor  = 16'(ratio_den);
                divide_bits     = 5'd10;
            end
            DIVIDE_SCALE: begin
                divide_dividend = {13'd0, ndiv, 14'd0} + 32'(fine_span >> 1);
                divide_divisor  = {4'h0, fine_span};
                divide_bits     = 5'd16;
            end
            default: begin
                divide_dividend = 32'(product) + 32'(scale >> 1);
                divide_divisor  = scale;
                divide_bits     = 5'd10;
            end
        endcase
    end

    logic signed [24:0] integ_moved;

    assign integ_moved = $signed({2'b00, integ}) - $signed({2'b00, integ_found});
    assign drift_word  = 16'(integ_moved >>> 12) + 16'(steps_taken);

    // the step just learned or measured
    logic [9:0] learned_now;
    logic [9:0] measured_now;

    assign learned_now  = step_from(leg == LEG_DOWN ? integ : integ_found, leg == LEG_DOWN ? integ_found : integ);
    assign measured_now = step_less_trend(moving_up ? integ_before : integ, moving_up ? integ : integ_before,
                                          moving_up ? integ_before : integ_trend,
                                          moving_up ? integ_trend : integ_before);

    // the move that tracking wants, and its step
    logic       want_up;
    logic       want_down;
    logic [3:0] want_index;
    logic [9:0] want_step;

    assign want_up    = integ[22:16] >= FINE_CEILING && band_now != 5'd31;
    assign want_down  = integ[22:16] < FINE_FLOOR && band_now != 5'd0;
    assign want_index = entry_of(want_up ? band_now : band_now - 5'd1, found);
    assign want_step  = want_up ? up_steps[want_index] : down_steps[want_index];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= LOOP_IDLE;
            leg_timer     <= '0;
            armed         <= 1'b0;
            leg_count     <= '0;
            n_plus        <= '0;
            n_minus       <= '0;
            leg           <= LEG_DOWN;
            found         <= '0;
            integ_found   <= '0;
            near_run      <= '0;
            settle_timer  <= '0;
            learned_down  <= '0;
            learned_up    <= '0;
            down_learned  <= 1'b0;
            up_learned    <= 1'b0;
            for (int k = 0; k < SPAN; k++) begin
                up_steps[k]   <= '0;
                down_steps[k] <= '0;
            end
            up_refined    <= '0;
            down_refined  <= '0;
            filled        <= 1'b0;
            fill_index    <= '0;
            predict_from  <= '0;
            predict_up    <= 1'b0;
            moving_up     <= 1'b0;
            move_index    <= '0;
            integ_before  <= '0;
            integ_earlier <= '0;
            integ_trend   <= '0;
            trend_valid   <= 1'b0;
            watch_timer   <= '0;
            move_timer    <= '0;
            step_use      <= '0;
            step_adjusted <= 1'b0;
            steps_taken   <= '0;
            drift_at_switch <= '0;
            scale         <= '0;
            scale_ready   <= 1'b0;
            divide_mode   <= DIVIDE_GAIN;
            band_write    <= 1'b0;
            band_value    <= '0;
            jump          <= 1'b0;
            jump_amount   <= '0;
            offset        <= '0;
            gear_acquire  <= 1'b0;
            done          <= 1'b0;
            error_set     <= 1'b0;
            gain_write    <= 1'b0;
            gain_value    <= '0;
            divide_start  <= 1'b0;
        end else begin
            band_write   <= 1'b0;
            jump         <= 1'b0;
            done         <= 1'b0;
            error_set    <= 1'b0;
            gain_write   <= 1'b0;
            divide_start <= 1'b0;

            if (code_near)
                near_run <= near_run == 5'(ACQUIRE_RUN) ? near_run : near_run + 5'd1;
            else
                near_run <= '0;

            if (abort) begin
                phase        <= LOOP_IDLE;
                offset       <= '0;
                gear_acquire <= 1'b0;
            end else case (phase)
                LOOP_IDLE: begin
                    offset       <= '0;
                    gear_acquire <= 1'b0;
                    if (start_gain) begin
                        phase       <= GAIN_LEG1;
                        divide_mode <= DIVIDE_GAIN;
                        offset    <= -HALF_LSB;
                        leg_timer <= '0;
                    end else if (start_step) begin
                        phase        <= STEP_BEGIN;
                        settle_timer <= '0;
                        found        <= band_now;
                        down_learned <= 1'b0;
                        up_learned   <= 1'b0;
                        up_refined   <= '0;
                        down_refined <= '0;
                        filled       <= 1'b0;
                        scale_ready  <= 1'b0;
                        steps_taken  <= '0;
                        gear_acquire <= 1'b1;
                        leg          <= leg_t'(band_now != 5'd0 ? LEG_DOWN : LEG_UP);
                    end else if (!filled && (down_learned || up_learned)) begin
                        phase      <= FILL;
                        fill_index <= 4'(CENTRE + 1);
                    end else if (tracking && filled) begin
                        phase         <= TRACK_WATCH;
                        watch_timer   <= '0;
                        trend_valid   <= 1'b0;
                        step_adjusted <= 1'b0;
                    end
                end

                // the edge slides down to code -7
                GAIN_LEG1: begin
                    leg_timer <= leg_timer + 9'd1;
                    if (code <= -5'sd7) begin
                        phase     <= GAIN_LEG2;
                        offset    <= HALF_LSB;
                        leg_timer <= '0;
                        armed     <= 1'b0;
                    end else if (leg_timer == 9'(LEG_TIMEOUT - 1)) begin
                        phase     <= LOOP_IDLE;
                        error_set <= 1'b1;
                    end
                end

                // up from code -6 to code +6: n+
                GAIN_LEG2: begin
                    leg_timer <= leg_timer + 9'd1;
                    leg_count <= leg_count + 9'd1;
                    if (!armed && code >= -5'sd6) begin
                        armed     <= 1'b1;
                        leg_count <= '0;
                    end
                    if (armed && code >= 5'sd6) begin
                        n_plus    <= leg_count[7:0] + 8'd1;
                        phase     <= GAIN_LEG3;
                        offset    <= -HALF_LSB;
                        leg_timer <= '0;
                        armed     <= 1'b0;
                    end else if (leg_timer == 9'(LEG_TIMEOUT - 1)) begin
                        phase     <= LOOP_IDLE;
                        error_set <= 1'b1;
                    end
                end

                // down from code +5 to code -7, the same two boundaries: n-
                GAIN_LEG3: begin
                    leg_timer <= leg_timer + 9'd1;
                    leg_count <= leg_count + 9'd1;
                    if (!armed && code <= 5'sd5) begin
                        armed     <= 1'b1;
                        leg_count <= '0;
                    end
                    if (armed && code <= -5'sd7) begin
                        n_minus      <= leg_count[7:0] + 8'd1;
                        phase        <= GAIN_MATH;
                        offset       <= '0;
                        divide_start <= 1'b1;
                    end else if (leg_timer == 9'(LEG_TIMEOUT - 1)) begin
                        phase     <= LOOP_IDLE;
                        error_set <= 1'b1;
                    end
                end

                // Kp = a k n / 12 with n = 2 n+ n- / (n+ + n-), a = 0.085 and
                // k = 1/2: 3.625 n+ n- / (n+ + n-) in 2^-9 LSB
                GAIN_MATH: if (divide_done) begin
                    gain_write <= 1'b1;
                    gain_value <= gains_from(quotient[11:0]);
                    done       <= 1'b1;
                    phase      <= LOOP_IDLE;
                end

                // The pull-in after GAIN_CAL leaves the integrator a few tenths
                // of an LSB off, so it settles before it is taken as the
                // found band's own word
                STEP_BEGIN: begin
                    settle_timer <= settle_timer + 6'd1;
                    if (settle_timer == 6'(STEP_SETTLE - 1)) begin
                        phase       <= STEP_ISSUE;
                        integ_found <= integ;
                    end
                end

                // band switch with the fine jump
                STEP_ISSUE: begin
                    phase      <= STEP_ACQUIRE;
                    band_write <= 1'b1;
                    jump       <= 1'b1;
                    near_run   <= '0;
                    case (leg)
                        LEG_DOWN: begin
                            band_value  <= found - 5'd1;
                            jump_amount <= $signed({3'b000, counted_down});
                        end
                        LEG_UP: begin
                            band_value  <= found + 5'd1;
                            jump_amount <= -$signed({3'b000, counted_up})
                                           - (down_learned ? $signed({3'b000, learned_down}) : 13'sd0);
                        end
                        default: begin
                            band_value  <= found;
                            jump_amount <= up_learned ? $signed({3'b000, learned_up})
                                                      : -$signed({3'b000, learned_down});
                        end
                    endcase
                end

                STEP_ACQUIRE: if (near_run == 5'(ACQUIRE_RUN)) begin
                    if (leg == LEG_RETURN) begin
                        phase        <= LOOP_IDLE;
                        gear_acquire <= 1'b0;
                        done         <= 1'b1;
                    end else begin
                        phase        <= STEP_SETTLE_WAIT;
                        settle_timer <= '0;
                    end
                end

                // The integrator settled: the learned step, the seed of both
                // tables. A band at an end of the range learns one step only,
                // which then stands for the other too.
                STEP_SETTLE_WAIT: begin
                    settle_timer <= settle_timer + 6'd1;
                    if (settle_timer == 6'(STEP_SETTLE - 1)) begin
                        phase <= STEP_ISSUE;
                        if (leg == LEG_DOWN) begin
                            learned_down             <= learned_now;
                            down_learned             <= 1'b1;
                            up_steps[CENTRE - 1]     <= learned_now;
                            down_steps[CENTRE - 1]   <= learned_now;
                            up_steps[CENTRE]         <= learned_now;
                            down_steps[CENTRE]       <= learned_now;
                            leg <= leg_t'(found != 5'd31 ? LEG_UP : LEG_RETURN);
                        end else begin
                            learned_up               <= learned_now;
                            up_learned               <= 1'b1;
                            up_steps[CENTRE]         <= learned_now;
                            down_steps[CENTRE]       <= learned_now;
                            if (!down_learned) begin
                                up_steps[CENTRE - 1]   <= learned_now;
                                down_steps[CENTRE - 1] <= learned_now;
                            end
                            leg <= LEG_RETURN;
                        end
                    end
                end

                // the rest of both tables from the two learned steps, each
                // entry its neighbour times their ratio, outward
                FILL: begin
                    if (!divide_busy && !divide_start && !divide_done) begin
                        divide_mode  <= divide_t'(scale_ready ? DIVIDE_RATIO : DIVIDE_SCALE);
                        predict_up   <= fill_index > 4'(CENTRE);
                        predict_from <= fill_index > 4'(CENTRE) ? up_steps[fill_index - 4'd1]
                                                                : up_steps[fill_index + 4'd1];
                        divide_start <= 1'b1;
                    end
                    if (divide_done && !scale_ready) begin
                        scale       <= quotient;
                        scale_ready <= 1'b1;
                    end else if (divide_done) begin
                        up_steps[fill_index]   <= quotient[9:0];
                        down_steps[fill_index] <= quotient[9:0];
                        if (fill_index == 4'(SPAN - 1))
                            fill_index <= 4'(CENTRE - 2);
                        else if (fill_index > 4'(CENTRE))
                            fill_index <= fill_index + 4'd1;
                        else if (fill_index != 4'd0)
                            fill_index <= fill_index - 4'd1;
                        else begin
                            filled <= 1'b1;
                            phase  <= LOOP_IDLE;
                        end
                    end
                end

                // band tracking while locked. The integrator is sampled every
                // window, and a switch waits for the end of a window, so the
                // trend before it covers exactly one window. The step is scaled
                // to the drift first.
                TRACK_WATCH: begin
                    gear_acquire <= 1'b0;
                    watch_timer  <= watch_timer == 7'(TRACK_WINDOW - 1) ? 7'd0 : watch_timer + 7'd1;
                    if (watch_timer == 7'(TRACK_WINDOW - 1)) begin
                        integ_earlier <= integ;
                        trend_valid   <= 1'b1;
                    end
                    if (!(want_up || want_down))
                        step_adjusted <= 1'b0;
                    if (!tracking) begin
                        phase <= LOOP_IDLE;
                    end else if ((want_up || want_down) && !step_adjusted) begin
                        phase           <= TRACK_ADJUST;
                        moving_up       <= want_up;
                        move_index      <= want_index;
                        predict_from    <= want_step;
                        drift_at_switch <= drift_word;
                        divide_mode     <= DIVIDE_DRIFT;
                    end else if ((want_up || want_down) && (want_up == moving_up) && trend_valid
                                 && watch_timer == 7'(TRACK_WINDOW - 1)) begin
                        phase         <= TRACK_MOVE;
                        band_write    <= 1'b1;
                        band_value    <= moving_up ? band_now + 5'd1 : band_now - 5'd1;
                        jump          <= 1'b1;
                        jump_amount   <= moving_up ? -$signed({3'b000, step_use}) : $signed({3'b000, step_use});
                        steps_taken   <= moving_up ? steps_taken + $signed({5'b00000, step_use})
                                                   : steps_taken - $signed({5'b00000, step_use});
                        integ_before  <= integ;
                        integ_trend   <= integ_earlier;
                        move_timer    <= '0;
                        gear_acquire  <= 1'b1;
                        step_adjusted <= 1'b0;
                    end
                end

                // the table's step at the drift now: S (1 - d)
                TRACK_ADJUST: begin
                    if (!divide_busy && !divide_start && !divide_done)
                        divide_start <= 1'b1;
                    if (!tracking) begin
                        phase <= LOOP_IDLE;
                    end else if (divide_done) begin
                        step_use      <= drift_at_switch[15] ? predict_from - quotient[9:0] : predict_from + quotient[9:0];
                        step_adjusted <= 1'b1;
                        phase         <= TRACK_WATCH;
                    end
                end

                // acquisition gear while the loop settles on the new band,
                // then the step from the integrator's settled difference
                TRACK_MOVE: begin
                    move_timer <= move_timer + 7'd1;
                    if (!tracking) begin
                        phase        <= LOOP_IDLE;
                        gear_acquire <= 1'b0;
                    end else if (move_timer == 7'(TRACK_WINDOW - 1)) begin
                        predict_from  <= measured_now;
                        gear_acquire  <= 1'b0;
                        phase         <= TRACK_NORMAL;
                        watch_timer   <= '0;
                        integ_earlier <= integ;
                        trend_valid   <= 1'b0;
                    end
                end

                // the step measured, back to the drift of the cold start, and
                // the steps taken corrected from the one used to the one measured
                TRACK_NORMAL: begin
                    watch_timer <= watch_timer + 7'd1;
                    if (!divide_busy && !divide_start && !divide_done)
                        divide_start <= 1'b1;
                    if (!tracking) begin
                        phase <= LOOP_IDLE;
                    end else if (divide_done) begin
                        if (moving_up) begin
                            up_steps[move_index]   <= drift_at_switch[15] ? predict_from + quotient[9:0]
                                                                          : predict_from - quotient[9:0];
                            up_refined[move_index] <= 1'b1;
                            steps_taken <= steps_taken + $signed({5'b00000, predict_from}) - $signed({5'b00000, step_use});
                        end else begin
                            down_steps[move_index]   <= drift_at_switch[15] ? predict_from + quotient[9:0]
                                                                            : predict_from - quotient[9:0];
                            down_refined[move_index] <= 1'b1;
                            steps_taken <= steps_taken - $signed({5'b00000, predict_from}) + $signed({5'b00000, step_use});
                        end
                        phase <= TRACK_NEXT;
                    end
                end

                // the next step the same way, from the one just refined,
                // unless it was refined itself
                TRACK_NEXT: begin
                    watch_timer <= watch_timer + 7'd1;
                    if (moving_up ? (move_index == 4'(SPAN - 1) || up_refined[move_index + 4'd1])
                                  : (move_index == 4'd0 || down_refined[move_index - 4'd1])) begin
                        phase <= TRACK_WATCH;
                    end else if (!divide_busy && !divide_start && !divide_done) begin
                        divide_mode  <= DIVIDE_RATIO;
                        predict_up   <= moving_up;
                        predict_from <= moving_up ? up_steps[move_index] : down_steps[move_index];
                        divide_start <= 1'b1;
                    end
                    if (divide_done) begin
                        if (moving_up)
                            up_steps[move_index + 4'd1] <= quotient[9:0];
                        else
                            down_steps[move_index - 4'd1] <= quotient[9:0];
                        phase <= TRACK_WATCH;
                    end
                end

                default: phase <= LOOP_IDLE;
            endcase
        end
    end

endmodule
