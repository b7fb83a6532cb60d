`timescale 1ns/1ps
// Calibrations that run with the loop closed: the loop gain (GAIN_CAL), the
// band steps at cold start (STEP_CAL) and band tracking in lock. GAIN_CAL
// holds the integrator, offsets the fine word by half an LSB each way and
// times the slide of the divider edge across 12 TDC codes. Every band switch
// is a hop: with the filter held or frozen, the new band and its fine jump are
// pulsed for one fclk period or one cycle, then for longer as the phase slip
// allows, each slip corrects the jump and a one-cycle return puts the phase
// back, and only then does the band move for good. A band whose jumped word
// would leave the fine range is never entered.
module pll_loopcal (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               abort,
    input  logic               start_gain,
    input  logic               start_step,
    input  logic               tracking,
    input  logic signed [4:0]  code,
    input  logic               saturated,
    input  logic [12:0]        integ_now,
    input  logic [4:0]         band_now,
    input  logic [7:0]         kp,
    input  logic [4:0]         ndiv,
    input  logic [11:0]        counted_step,
    input  logic               counted_below,
    output logic               band_write,
    output logic [4:0]         band_value,
    output logic               jump,
    output logic signed [13:0] amount,
    output logic               hold,
    output logic               freeze,
    output logic               pulse,
    output logic               pulse_short,
    output logic [4:0]         pulse_band,
    output logic               gear_acquire,
    output logic               done,
    output logic               error_set,
    output logic               gain_write,
    output logic [11:0]        gain_scaled,
    output logic               arith_start,
    output logic               arith_divide,
    output logic               arith_chain,
    output logic [4:0]         arith_bits,
    output logic [15:0]        arith_a,
    output logic [31:0]        arith_b,
    input  logic               arith_done,
    input  logic [31:0]        arith_result
);

    // cycles
    localparam int LEG_TIMEOUT = 256;
    localparam int ACQUIRE_RUN = 16;
    localparam int STEP_SETTLE = 32;
    localparam int MOVE_GEAR = 100;

    // A control set on one edge shows fully in the code seen five edges
    // later: one edge through pll_ctrl's register, half a cycle to the slot,
    // up to three fclk periods into the DCO (1.5 cycles at N = 16), a cycle
    // to the TDC sample and half a cycle to its capture.
    localparam int LATENCY = 5;

    // fine offsets and jumps in 1/64 LSB
    localparam logic signed [13:0] HALF_LSB = 14'sd32;

    // middle 3/4 of the fine range
    localparam logic [6:0] FINE_FLOOR = 7'd16;
    localparam logic [6:0] FINE_CEILING = 7'd112;

    // the integrator's top in 1/64 LSB
    localparam logic signed [14:0] WORD_TOP = 15'sd8191;

    logic [6:0] fine_now;

    assign fine_now = integ_now[12:6];

    // the integrator plus a jump, in 1/64 LSB, against the fine range
    function automatic logic fits(input logic [12:0] base, input logic down, input logic [12:0] size);
        logic signed [14:0] word;
        word = down ? $signed({2'b00, base}) + $signed({2'b00, size}) : $signed({2'b00, base}) - $signed({2'b00, size});
        fits = word >= 15'sd0 && word <= WORD_TOP;
    endfunction

    typedef enum logic [3:0] {
        LOOP_IDLE     = 4'd0,
        GAIN_LEG1     = 4'd1,
        GAIN_LEG2     = 4'd2,
        GAIN_LEG3     = 4'd3,
        STEP_BEGIN    = 4'd4,
        STEP_HOP      = 4'd5,
        STEP_ACQUIRE  = 4'd6,
        STEP_FINISH   = 4'd7,
        TRACK_WATCH   = 4'd8,
        TRACK_HOP     = 4'd9,
        TRACK_SETTLE  = 4'd10,
        STEP_NEXT     = 4'd11
    } phase_t;

    phase_t phase;

    // GAIN_CAL
    logic [8:0] leg_timer;
    logic       armed;
    logic [8:0] leg_count;
    logic [7:0] n_plus;
    logic [7:0] n_minus;

    // Steps in 1/64 LSB: the lower step is the fine word's rise from the band
    // to the one below, the upper one its fall to the one above. Tracking
    // keeps both, each as last used moving up and moving down, because a move
    // up switches near fine 112 and a move down near fine 16 and the fine step
    // differs along the code. STEP_CAL learns them for both directions at
    // once, and the next band's steps are predicted by the ratio of the two
    // learned at cold start (Q2.10).
    logic [11:0] lower_up, lower_down;
    logic [11:0] upper_up, upper_down;
    logic [11:0] ratio;
    logic [11:0] step_lower;
    logic [11:0] step_upper;

    assign step_lower = lower_up;
    assign step_upper = upper_up;

    // STEP_CAL visits the counted neighbour, then the other one, then
    // returns to the found band
    logic [4:0]  found;
    logic [1:0]  leg;
    logic        from_found;
    logic [5:0]  settle_timer;
    logic [4:0]  near_run;
    logic        lower_learned;
    logic        upper_learned;
    logic        steps_learned;

    // tracking; a move whose refined word left the fine range blocks the
    // next until the word is back in the middle of the range
    logic        moving_up;
    logic [6:0]  track_timer;
    logic        blocked;

    logic code_near;
    logic code_far;

    assign code_near = !saturated && code >= -5'sd2 && code <= 5'sd2;
    assign code_far  = saturated || code > 5'sd3 || code < -5'sd3;

    // hop
    typedef enum logic [2:0] {
        HOP_OFF     = 3'd0,
        HOP_SETTLE  = 3'd1,
        HOP_READY   = 3'd2,
        HOP_PULSE   = 3'd3,
        HOP_WAIT    = 3'd4,
        HOP_RETURN  = 3'd5,
        HOP_RECOVER = 3'd6,
        HOP_MEASURE = 3'd7
    } hop_t;

    hop_t               hop;
    logic [4:0]         hop_to;
    logic signed [13:0] hop_word;
    logic [2:0]         hop_shift;
    logic [2:0]         hop_last;
    logic [4:0]         hop_timer;
    logic signed [4:0]  code_ref;
    logic [1:0]         ref_wait;
    logic signed [4:0]  code_after;
    logic [1:0]         hop_returns;
    logic               hop_short;
    logic               hop_burst;
    logic [3:0]         hop_stages;
    logic [3:0]         hop_stage_limit;
    logic               hop_final;
    logic               hop_done;
    logic               hop_moved;
    logic               hop_given;
    logic               hop_fits;
    logic [12:0]        slip_gain_short;
    logic signed [5:0]  slip_read;
    logic               read_saturated;

    // Phase slip to fine word: a slip of one code a cycle is n/24 LSB, where
    // GAIN_CAL found Kp = 0.085 n/24 LSB, so 1/256 LSB a code is
    // 512/(0.085 x 256) Kp codes, about 47/8 of them. A slip over one fclk
    // period, 8/N cycles, is worth N/8 times more.
    logic [13:0] kp_times47;
    logic [10:0] slip_gain;

    assign kp_times47 = {kp, 5'b00000} + {1'b0, kp, 4'b0000} - {6'b000000, kp};
    assign slip_gain  = 11'((kp_times47 + 14'd4) >> 3);

    // Tracking's hop gain, the slip gain's local correction in Q1.6. The slip
    // gain holds where GAIN_CAL ran, while a hop runs where the fine step is
    // up to 1.2 or 0.8 of its mean and at another temperature, so the slip of
    // a pulse corrects its jump up to 1.8 times too far. Each stage compares
    // its slip rate with the one before, which the last correction should
    // have taken to zero, and scales the gain by r_before / (r_before - r_now),
    // held to 0.5 to 2 a stage and the gain to 0.5 to 1.75. A slip under two
    // codes is too coarse to judge by. Each direction keeps its gain from
    // one hop to the next.
    localparam logic [6:0] GAIN_ONE = 7'd64;
    localparam logic [6:0] GAIN_LOW = 7'd32;
    localparam logic [6:0] GAIN_HIGH = 7'd112;

    logic [6:0]         hop_gain;
    logic [6:0]         gain_up;
    logic [6:0]         gain_down;
    logic signed [12:0] rate_before;
    logic               rate_judged;

    // slip rate in 1/64 code a cycle: a short pulse lasts 8/N cycles
    logic signed [5:0]  slip_now;
    logic signed [12:0] rate_now;
    logic signed [13:0] rate_change;
    logic [12:0]        rate_base;
    logic [12:0]        rate_step;
    logic [7:0]         gain_ratio;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [14:0]        gain_scaled_next;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [6:0]         gain_next;

    assign slip_now    = 6'(code) - 6'(code_ref);
    assign rate_now    = hop_short ? 13'(slip_now * $signed(hop_burst ? {2'b00, ndiv, 2'b00} : {1'b0, ndiv, 3'b000}))
                                   : 13'(slip_now) <<< (3'd6 - hop_shift);
    assign rate_change = 14'(rate_before) - 14'(rate_now);
    assign rate_base   = rate_before[12] ? 13'(-rate_before) : 13'(rate_before);
    assign rate_step   = rate_change[13] ? 13'(-rate_change) : 13'(rate_change);

    // r_before / (r_before - r_now) in Q1.6, 2.0 when the change has the
    // wrong sign or is under half of r_before
    function automatic logic [7:0] ratio_q6(input logic [12:0] base, input logic [12:0] change);
        logic [19:0] rest;
        logic [6:0]  quotient;
        rest = {1'b0, base, 6'd0};
        quotient = '0;
        for (int k = 6; k >= 0; k--)
            if (rest >= (20'(change) << k)) begin
                rest = rest - (20'(change) << k);
                quotient[k] = 1'b1;
            end
        ratio_q6 = {1'b0, quotient};
    endfunction

    assign gain_ratio = (rate_change == 14'sd0 || rate_change[13] != rate_before[12] || {1'b0, rate_base} >= {rate_step, 1'b0})
                      ? 8'd128 : (ratio_q6(rate_base, rate_step) < 8'd32 ? 8'd32 : ratio_q6(rate_base, rate_step));
    assign gain_scaled_next = 15'(hop_gain) * 15'(gain_ratio);
    assign gain_next = gain_scaled_next[14:6] > 9'(GAIN_HIGH) ? GAIN_HIGH
                     : (gain_scaled_next[14:6] < 9'(GAIN_LOW) ? GAIN_LOW : gain_scaled_next[12:6]);

    // slip times gain, in 1/256 LSB
    logic signed [5:0]  slip_code;
    logic [4:0]         slip_magnitude;
    logic [12:0]        slip_factor;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [19:0]        slip_scaled;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [18:0]        slip_product;
    logic signed [19:0] slip_lsb;

    assign slip_code      = hop == HOP_MEASURE ? slip_read : (hop == HOP_READY ? 6'(code) : 6'(code_after));
    assign slip_magnitude = slip_code[5] ? 5'(-slip_code) : 5'(slip_code);
    assign slip_factor    = hop != HOP_MEASURE || !hop_short ? 13'(slip_gain)
                          : (hop_burst ? slip_gain_short >> 1 : slip_gain_short);
    assign slip_scaled    = slip_factor * hop_gain;
    assign slip_product   = slip_magnitude * slip_scaled[19:6];
    assign slip_lsb       = slip_code[5] ? -$signed({1'b0, slip_product}) : $signed({1'b0, slip_product});

    // the slip over a pulse of 2^shift cycles, and the phase, in 1/64 LSB
    logic signed [19:0] correction;
    logic signed [19:0] phase_return;

    assign correction   = (slip_lsb + (20'sd2 <<< hop_shift)) >>> (hop_shift + 3'd2);
    assign phase_return = -((slip_lsb + 20'sd2) >>> 2);

    function automatic logic signed [13:0] limit_word(input logic signed [19:0] value);
        if (value > 20'sd8191)
            limit_word = 14'sd8191;
        else if (value < -20'sd8191)
            limit_word = -14'sd8191;
        else
            limit_word = value[13:0];
    endfunction

    logic [12:0] hop_size;

    assign hop_size = hop_word[13] ? 13'(-hop_word) : 13'(hop_word);

    logic signed [14:0] hop_target;

    assign hop_target = $signed({2'b00, integ_now}) + $signed({hop_word[13], hop_word});
    assign hop_fits   = hop_target >= 15'sd0 && hop_target <= WORD_TOP;

    function automatic logic [11:0] limit_magnitude(input logic [12:0] value);
        limit_magnitude = value > 13'd4095 ? 12'd4095 : (value == 13'd0 ? 12'd1 : value[11:0]);
    endfunction

    // The next pulse is as long as the slip of this one allows. A pulse can
    // be one fclk period longer or shorter than planned, when an fclk edge
    // falls close to the slot's write, so a slip of more than 3 codes is
    // measured again at the same length, and a saturated one bounds nothing.
    // Tracking doubles only after a slip within a code.
    logic [2:0] shift_next;

    assign shift_next = (read_saturated || slip_magnitude > (freeze ? 5'd1 : 5'd3)) ? hop_shift
                      : (slip_magnitude > 5'd1 || freeze ? hop_shift + 3'd1 : hop_shift + 3'd2);

    // the end of a pulse's measurement: the jump corrected, the next pulse's
    // length, and the phase returned unless it is within a code of zero
    task automatic stage_end();
        hop         <= hop_t'((saturated || code > 5'sd1 || code < -5'sd1) ? HOP_RETURN : HOP_READY);
        code_after  <= code;
        hop_word    <= limit_word(20'(hop_word) - correction);
        hop_stages  <= hop_stages + 4'd1;
        hop_returns <= '0;
        if (hop_short) begin
            hop_short <= read_saturated || (freeze && (slip_magnitude > 5'd1 || !hop_burst));
            hop_burst <= freeze && !read_saturated && (hop_burst ? slip_magnitude > 5'd1 : slip_magnitude <= 5'd1);
            hop_final <= hop_stages == hop_stage_limit;
        end else begin
            hop_shift <= shift_next > hop_last ? hop_last : shift_next;
            hop_final <= (hop_shift == hop_last && shift_next != hop_shift) || hop_stages == hop_stage_limit;
        end
    endtask

    // A tracking hop whose phase runs away, or cannot be brought back within
    // a code, has a frozen word that no longer follows the drift (a drift
    // that turned, or a loop still slewing). Moving the band on a jump not yet
    // read on a long pulse would add a step of a few MHz, so the hop gives up
    // with the band kept, and the loop tracks live and tries again.
    task automatic hop_abandon();
        hop       <= HOP_OFF;
        hop_done  <= 1'b1;
        hop_moved <= 1'b0;
        hop_given <= 1'b1;
        hold      <= 1'b0;
        freeze    <= 1'b0;
        amount    <= '0;
    endtask

    // arithmetic
    typedef enum logic [2:0] {
        MATH_NONE          = 3'd0,
        MATH_GAIN_PRODUCT  = 3'd1,
        MATH_GAIN_QUOTIENT = 3'd2,
        MATH_RATIO         = 3'd3,
        MATH_NEAR          = 3'd4,
        MATH_FAR           = 3'd5,
        MATH_SHORT         = 3'd6
    } math_t;

    math_t       math;
    logic        math_wait;
    logic [8:0]  pair_sum;
    logic [13:0] n_minus_times58;

    assign pair_sum = {1'b0, n_plus} + {1'b0, n_minus};
    assign n_minus_times58 = {n_minus, 6'b000000} - {4'b0000, n_minus, 2'b00} - {5'b00000, n_minus, 1'b0};

    // The predictions: up, the next step is this one times the ratio; down,
    // divided by it
    logic [11:0] predict_from;

    assign predict_from = math == MATH_NEAR ? (moving_up ? lower_up : upper_down)
                                            : (moving_up ? lower_down : upper_up);

    // The operations run over 12 bits, so products come out shifted up by 4
    // and dividends go in shifted up by 4. The short pulse's gain runs over 5.
    always_comb begin
        arith_divide = 1'b1;
        arith_chain  = 1'b0;
        arith_bits   = 5'd12;
        arith_a      = '0;
        arith_b      = '0;
        case (math)
            MATH_GAIN_PRODUCT: begin
                arith_divide = 1'b0;
                arith_a      = 16'(n_minus_times58);
                arith_b      = 32'(n_plus);
            end
            MATH_GAIN_QUOTIENT: begin
                arith_chain = 1'b1;
                arith_a     = 16'(pair_sum);
            end
            MATH_RATIO: begin
                arith_a = 16'(step_lower);
                arith_b = 32'(step_upper) << 14;
            end
            MATH_SHORT: begin
                arith_divide = 1'b0;
                arith_bits   = 5'd5;
                arith_a      = 16'(kp_times47);
                arith_b      = 32'(ndiv);
            end
            default: begin
                arith_divide = !moving_up;
                arith_a      = 16'(ratio);
                arith_b      = moving_up ? {16'd512, 4'h0, predict_from} : 32'(predict_from) << 14;
            end
        endcase
    end

    // a step predicted from a product (ratio in Q2.10, shifted up by 4) or
    // a quotient
    function automatic logic [11:0] limit_step(input logic [31:0] value, input logic product);
        logic [17:0] scaled;
        scaled = product ? value[31:14] : {2'd0, value[15:0]};
        limit_step = scaled > 18'd4095 ? 12'd4095 : (scaled == 18'd0 ? 12'd1 : scaled[11:0]);
    endfunction

    // STEP_CAL's neighbours: the counted one, and the other one, from the
    // found band on the counted step or from the counted one on twice the
    // step learned there
    logic        counted_exists;
    logic        counted_fits;
    logic [4:0]  other_band;
    logic        other_exists;
    logic [12:0] other_size;
    logic        other_fits;

    assign counted_exists = counted_below ? found != 5'd0 : found != 5'd31;
    assign counted_fits   = fits(integ_now, counted_below, 13'(counted_step));
    assign other_band     = counted_below ? found + 5'd1 : found - 5'd1;
    assign other_exists   = counted_below ? found != 5'd31 : found != 5'd0;
    assign other_size     = band_now == found ? 13'(counted_step) : {counted_below ? step_lower : step_upper, 1'b0};
    assign other_fits     = fits(integ_now, !counted_below, other_size);

    // Tracking moves the band when the integrator passes 15.5 or 112.5, half
    // a code beyond the middle range. At a whole code the loop can sit in the
    // gap between a fine code with the dither full on and the next code, so a
    // word frozen there would slide the phase through the hop.
    localparam logic [12:0] MOVE_DOWN_AT = {FINE_FLOOR, 6'd0} - 13'd32;
    localparam logic [12:0] MOVE_UP_AT = {FINE_CEILING, 6'd32};

    // tracking wants a move
    logic want_up;
    logic want_down;

    assign want_up   = integ_now >= MOVE_UP_AT && band_now != 5'd31 && !blocked && fits(integ_now, 1'b0, 13'(upper_up));
    assign want_down = integ_now < MOVE_DOWN_AT && band_now != 5'd0 && !blocked && fits(integ_now, 1'b1, 13'(lower_down));

    // Start a hop to a band with a predicted jump. STEP_CAL holds the filter
    // through a hop, on the integrator of a settled loop. Tracking freezes it
    // instead, on the mean code, whose proportional term carries the lag
    // behind a drift.
    task automatic hop_begin(input logic [4:0] to, input logic down, input logic [12:0] size, input logic [2:0] last,
                             input logic first_short, input logic drifting, input logic [6:0] gain);
        hop         <= HOP_SETTLE;
        hop_to      <= to;
        hop_word    <= down ? $signed({1'b0, size}) : -$signed({1'b0, size});
        hop_shift   <= '0;
        hop_last    <= last;
        hop_timer   <= 5'(LATENCY - 1);
        hop_returns <= '0;
        hop_short   <= first_short;
        hop_burst   <= 1'b0;
        hop_stages  <= '0;
        hop_stage_limit <= drifting ? 4'd11 : 4'd7;
        hop_final   <= 1'b0;
        hop_gain    <= gain;
        rate_judged <= 1'b0;
        hold        <= !drifting;
        freeze      <= drifting;
        if (first_short)
            math <= MATH_SHORT;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= LOOP_IDLE;
            leg_timer     <= '0;
            armed         <= 1'b0;
            leg_count     <= '0;
            n_plus        <= '0;
            n_minus       <= '0;
            found         <= '0;
            leg           <= '0;
            from_found    <= 1'b0;
            settle_timer  <= '0;
            near_run      <= '0;
            lower_learned <= 1'b0;
            upper_learned <= 1'b0;
            steps_learned <= 1'b0;
            lower_up      <= '0;
            lower_down    <= '0;
            upper_up      <= '0;
            upper_down    <= '0;
            ratio         <= 12'd1024;
            moving_up     <= 1'b0;
            track_timer   <= '0;
            blocked       <= 1'b0;
            hop           <= HOP_OFF;
            hop_to        <= '0;
            hop_word      <= '0;
            hop_shift     <= '0;
            hop_last      <= '0;
            hop_timer     <= '0;
            code_ref      <= '0;
            ref_wait      <= '0;
            code_after    <= '0;
            hop_returns   <= '0;
            hop_short     <= 1'b0;
            hop_burst     <= 1'b0;
            hop_stages    <= '0;
            hop_stage_limit <= 4'd7;
            hop_final     <= 1'b0;
            hop_done      <= 1'b0;
            hop_moved     <= 1'b0;
            hop_given     <= 1'b0;
            slip_gain_short <= '0;
            slip_read       <= '0;
            read_saturated  <= 1'b0;
            hop_gain        <= GAIN_ONE;
            gain_up         <= GAIN_ONE;
            gain_down       <= GAIN_ONE;
            rate_before     <= '0;
            rate_judged     <= 1'b0;
            math            <= MATH_NONE;
            math_wait     <= 1'b0;
            band_write    <= 1'b0;
            band_value    <= '0;
            jump          <= 1'b0;
            hold          <= 1'b0;
            freeze        <= 1'b0;
            amount        <= '0;
            pulse         <= 1'b0;
            pulse_short   <= 1'b0;
            pulse_band    <= '0;
            gear_acquire  <= 1'b0;
            done          <= 1'b0;
            error_set     <= 1'b0;
            gain_write    <= 1'b0;
            gain_scaled   <= '0;
            arith_start   <= 1'b0;
        end else begin
            band_write  <= 1'b0;
            jump        <= 1'b0;
            if (jump)
                amount <= '0;
            done        <= 1'b0;
            error_set   <= 1'b0;
            gain_write  <= 1'b0;
            arith_start <= 1'b0;
            hop_done    <= 1'b0;

            if (code_near)
                near_run <= near_run == 5'(ACQUIRE_RUN) ? near_run : near_run + 5'd1;
            else
                near_run <= '0;

            // arithmetic, one operation at a time; a done seen while our own
            // start is still out belongs to an earlier operation
            if (math != MATH_NONE && !math_wait && !arith_start) begin
                arith_start <= 1'b1;
                math_wait   <= 1'b1;
            end
            if (arith_done && math_wait && !arith_start) begin
                math_wait <= 1'b0;
                case (math)
                    MATH_GAIN_PRODUCT:
                        math <= MATH_GAIN_QUOTIENT;
                    MATH_GAIN_QUOTIENT: begin
                        gain_write  <= 1'b1;
                        gain_scaled <= arith_result[15:0] > 16'd4095 ? 12'd4095 : arith_result[11:0];
                        math        <= MATH_NONE;
                    end
                    MATH_RATIO: begin
                        ratio <= arith_result[15:0] > 16'd4095 ? 12'd4095 : arith_result[11:0];
                        math  <= MATH_NONE;
                    end
                    MATH_SHORT: begin
                        slip_gain_short <= arith_result[29:17];
                        math            <= MATH_NONE;
                    end
                    MATH_NEAR: begin
                        if (moving_up)
                            upper_up <= limit_step(arith_result, 1'b1);
                        else
                            lower_down <= limit_step(arith_result, 1'b0);
                        math <= MATH_FAR;
                    end
                    default: begin
                        if (moving_up)
                            upper_down <= limit_step(arith_result, 1'b1);
                        else
                            lower_up <= limit_step(arith_result, 1'b0);
                        math <= MATH_NONE;
                    end
                endcase
            end

            // A short pulse's slip is read from the last code before the
            // pulse can reach the DCO, three edges after it is set, because
            // its gain of N/8 would multiply any slide of a frozen word over
            // the cycles before. A whole pulse reads from the code as it is
            // set.
            if (hop == HOP_PULSE || hop == HOP_WAIT) begin
                if (ref_wait != 2'd0)
                    ref_wait <= ref_wait - 2'd1;
                if (ref_wait == 2'd1)
                    code_ref <= code;
            end

            // the hop, run for STEP_CAL and tracking
            case (hop)
                HOP_SETTLE: begin
                    if (hop_timer != 5'd0)
                        hop_timer <= hop_timer - 5'd1;
                    else if (math == MATH_NONE && !math_wait)
                        hop <= HOP_READY;
                end

                // The phase is put back to code 0 before the first pulse, and
                // before any other when it is more than one code away, once a
                // pulse. A phase still more than two codes away after that
                // runs faster than the hop can measure, as when a drift turns,
                // so the band moves on the jump as it stands. A jump corrected
                // out of the fine range ends the hop with the band unmoved,
                // before a pulse at the clipped word could spoil the reading.
                HOP_READY: begin
                    code_ref <= code;
                    if (freeze && code_far && hop_shift != hop_last) begin
                        hop_abandon();
                    end else if (hop_returns != (freeze ? 2'd2 : 2'd1) && (saturated || code > 5'sd1 || code < -5'sd1
                                         || ((hop_stages == 4'd0 || freeze) && code != 5'sd0))) begin
                        hop         <= HOP_RECOVER;
                        hop_timer   <= 5'(LATENCY);
                        hop_returns <= hop_returns + 2'd1;
                        amount      <= limit_word(phase_return);
                    end else if (freeze && !hop_final && hop_shift != hop_last && hop_stages != 4'd0
                                 && (saturated || code > 5'sd1 || code < -5'sd1)) begin
                        hop_abandon();
                    end else if (!hop_fits) begin
                        hop         <= HOP_OFF;
                        hop_done    <= 1'b1;
                        hop_moved   <= 1'b0;
                        hop_given   <= 1'b0;
                        hold        <= 1'b0;
                        freeze      <= 1'b0;
                    end else if (hop_final || (hop_stages != 4'd0 && (saturated || code > (freeze ? 5'sd1 : 5'sd2)
                                                                   || code < (freeze ? -5'sd1 : -5'sd2)))) begin
                        hop         <= HOP_OFF;
                        hop_done    <= 1'b1;
                        hop_moved   <= 1'b1;
                        hold        <= 1'b0;
                        freeze      <= 1'b0;
                        band_write  <= 1'b1;
                        band_value  <= hop_to;
                        jump        <= 1'b1;
                        amount      <= hop_word;
                    end else begin
                        hop         <= HOP_PULSE;
                        ref_wait    <= hop_short ? 2'd3 : 2'd0;
                        pulse       <= 1'b1;
                        pulse_short <= hop_short;
                        pulse_band  <= hop_to;
                        amount      <= hop_word;
                        hop_timer   <= hop_short ? (hop_burst ? 5'd2 : 5'd0) : 5'((5'd1 << hop_shift) - 5'd1);
                    end
                end

                // A burst gives its two short slots a cycle apart, because
                // the slot after a short one must hold the word to return to
                HOP_PULSE: begin
                    hop_timer <= hop_timer - 5'd1;
                    if (hop_short && hop_timer != 5'd0) begin
                        pulse       <= hop_timer == 5'd1;
                        pulse_short <= hop_timer == 5'd1;
                        amount      <= hop_timer == 5'd1 ? hop_word : '0;
                    end
                    if (hop_timer == 5'd0) begin
                        hop         <= HOP_WAIT;
                        pulse       <= 1'b0;
                        pulse_short <= 1'b0;
                        amount      <= '0;
                        hop_timer   <= hop_short ? 5'(LATENCY - 2) : 5'(LATENCY - 1);
                    end
                end

                // The slip over the pulse corrects the jump, eight pulses at
                // most. The short pulse is repeated while it saturates, and
                // then the one-cycle pulse follows.
                HOP_WAIT: begin
                    hop_timer <= hop_timer - 5'd1;
                    if (hop_timer == 5'd0) begin
                        hop            <= HOP_MEASURE;
                        slip_read      <= slip_now;
                        read_saturated <= saturated;
                        rate_before    <= rate_now;
                        rate_judged    <= !saturated && (slip_now > 6'sd1 || slip_now < -6'sd1);
                        if (freeze && rate_judged && !saturated)
                            hop_gain <= gain_next;
                    end
                end

                HOP_MEASURE:
                    stage_end();

                // one cycle of fine offset that takes the phase back to zero
                HOP_RETURN: begin
                    hop       <= HOP_RECOVER;
                    hop_timer <= 5'(LATENCY);
                    amount    <= limit_word(phase_return);
                end

                HOP_RECOVER: begin
                    amount    <= '0;
                    hop_timer <= hop_timer - 5'd1;
                    if (hop_timer == 5'd0)
                        hop <= HOP_READY;
                end

                default: ;
            endcase

            if (abort) begin
                phase        <= LOOP_IDLE;
                hop          <= HOP_OFF;
                hold         <= 1'b0;
                freeze       <= 1'b0;
                pulse        <= 1'b0;
                pulse_short  <= 1'b0;
                amount       <= '0;
                gear_acquire <= 1'b0;
                math         <= MATH_NONE;
                math_wait    <= 1'b0;
            end else case (phase)
                LOOP_IDLE: begin
                    gear_acquire <= 1'b0;
                    if (start_gain) begin
                        phase     <= GAIN_LEG1;
                        amount    <= -HALF_LSB;
                        leg_timer <= '0;
                    end else if (start_step) begin
                        phase         <= STEP_BEGIN;
                        settle_timer  <= '0;
                        found         <= band_now;
                        leg           <= '0;
                        blocked       <= 1'b0;
                        lower_learned <= 1'b0;
                        upper_learned <= 1'b0;
                        steps_learned <= 1'b0;
                        gain_up       <= GAIN_ONE;
                        gain_down     <= GAIN_ONE;
                        gear_acquire  <= 1'b1;
                    end else if (tracking && steps_learned) begin
                        phase <= TRACK_WATCH;
                    end
                end

                // the edge slides down to code -7
                GAIN_LEG1: begin
                    leg_timer <= leg_timer + 9'd1;
                    if (code <= -5'sd7) begin
                        phase     <= GAIN_LEG2;
                        amount    <= HALF_LSB;
                        leg_timer <= '0;
                        armed     <= 1'b0;
                    end else if (leg_timer == 9'(LEG_TIMEOUT - 1)) begin
                        phase     <= LOOP_IDLE;
                        amount    <= '0;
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
                        amount    <= -HALF_LSB;
                        leg_timer <= '0;
                        armed     <= 1'b0;
                    end else if (leg_timer == 9'(LEG_TIMEOUT - 1)) begin
                        phase     <= LOOP_IDLE;
                        amount    <= '0;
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
                        n_minus <= leg_count[7:0] + 8'd1;
                        phase   <= LOOP_IDLE;
                        amount  <= '0;
                        math    <= MATH_GAIN_PRODUCT;
                        done    <= 1'b1;
                    end else if (leg_timer == 9'(LEG_TIMEOUT - 1)) begin
                        phase     <= LOOP_IDLE;
                        amount    <= '0;
                        error_set <= 1'b1;
                    end
                end

                // The pull-in after GAIN_CAL leaves the integrator a few
                // tenths of an LSB off, so it settles before the first hop.
                // The gains from GAIN_CAL, worked out while the loop
                // reacquires, are in by then.
                STEP_BEGIN: begin
                    if (settle_timer != 6'(STEP_SETTLE - 1))
                        settle_timer <= settle_timer + 6'd1;
                    else if (math == MATH_NONE && !math_wait)
                        phase <= STEP_NEXT;
                end

                // Each neighbour is visited only if it exists and its jumped
                // word is inside the fine range. The other neighbour's step is
                // taken as equal to the counted neighbour's, as learned there
                // or else as counted.
                STEP_NEXT: begin
                    leg        <= leg + 2'd1;
                    from_found <= band_now == found;
                    if (leg == 2'd0) begin
                        if (counted_exists && counted_fits) begin
                            phase <= STEP_HOP;
                            hop_begin(counted_below ? found - 5'd1 : found + 5'd1, counted_below, 13'(counted_step),
                                      3'd4, 1'b1, 1'b0, GAIN_ONE);
                        end
                    end else if (leg == 2'd1) begin
                        if (other_exists && other_fits) begin
                            phase <= STEP_HOP;
                            hop_begin(other_band, !counted_below, other_size, 3'd4, band_now == found, 1'b0, GAIN_ONE);
                        end
                    end else begin
                        // Back to the found band on the learned step, and on
                        // to the lock wait. The ratio is worked out meanwhile.
                        phase        <= STEP_FINISH;
                        gear_acquire <= 1'b0;
                        done         <= 1'b1;
                        if (band_now != found) begin
                            band_write <= 1'b1;
                            band_value <= found;
                            jump       <= 1'b1;
                            amount     <= band_now < found ? -$signed({2'b00, step_lower})
                                                           : $signed({2'b00, step_upper});
                        end
                        if (lower_learned && upper_learned)
                            math <= MATH_RATIO;
                        else
                            ratio <= 12'd1024;
                    end
                end

                // A hop that moved the band learns its step, from the found
                // band directly or from the other neighbour less the step
                // learned there. One that left the fine range learns nothing.
                STEP_HOP: if (hop_done) begin
                    phase    <= STEP_ACQUIRE;
                    near_run <= '0;
                    if (hop_moved && hop_to < found) begin
                        lower_up      <= limit_magnitude(from_found ? hop_size : hop_size - 13'(step_upper));
                        lower_down    <= limit_magnitude(from_found ? hop_size : hop_size - 13'(step_upper));
                        lower_learned <= 1'b1;
                    end else if (hop_moved) begin
                        upper_up      <= limit_magnitude(from_found ? hop_size : hop_size - 13'(step_lower));
                        upper_down    <= limit_magnitude(from_found ? hop_size : hop_size - 13'(step_lower));
                        upper_learned <= 1'b1;
                    end
                end

                STEP_ACQUIRE: if (near_run == 5'(ACQUIRE_RUN))
                    phase <= STEP_NEXT;

                // An unlearned step is taken as equal to the learned one, or
                // to the counted one when neither neighbour was visited
                STEP_FINISH: if (math == MATH_NONE && !math_wait) begin
                    if (!lower_learned && !upper_learned) begin
                        lower_up   <= limit_magnitude(13'(counted_step));
                        lower_down <= limit_magnitude(13'(counted_step));
                        upper_up   <= limit_magnitude(13'(counted_step));
                        upper_down <= limit_magnitude(13'(counted_step));
                    end else if (!lower_learned) begin
                        lower_up   <= upper_up;
                        lower_down <= upper_up;
                    end else if (!upper_learned) begin
                        upper_up   <= lower_up;
                        upper_down <= lower_up;
                    end
                    steps_learned <= 1'b1;
                    phase         <= LOOP_IDLE;
                end

                // band tracking while locked
                TRACK_WATCH: begin
                    gear_acquire <= 1'b0;
                    if (fine_now >= FINE_FLOOR && fine_now < FINE_CEILING)
                        blocked <= 1'b0;
                    if (!tracking) begin
                        phase <= LOOP_IDLE;
                    end else if (want_up) begin
                        phase     <= TRACK_HOP;
                        moving_up <= 1'b1;
                        hop_begin(band_now + 5'd1, 1'b0, 13'(upper_up), 3'd3, 1'b1, 1'b1, gain_up);
                    end else if (want_down) begin
                        phase     <= TRACK_HOP;
                        moving_up <= 1'b0;
                        hop_begin(band_now - 5'd1, 1'b1, 13'(lower_down), 3'd3, 1'b1, 1'b1, gain_down);
                    end
                end

                // The step just used, as refined by the hop, is the new
                // band's step back; the one beyond is predicted from it. A
                // hop that left the fine range keeps the band and the steps.
                TRACK_HOP: begin
                    if (!tracking) begin
                        phase       <= LOOP_IDLE;
                        hop         <= HOP_OFF;
                        hold        <= 1'b0;
                        freeze      <= 1'b0;
                        pulse       <= 1'b0;
                        pulse_short <= 1'b0;
                        band_write  <= 1'b0;
                        jump        <= 1'b0;
                        amount      <= '0;
                        math        <= MATH_NONE;
                        math_wait   <= 1'b0;
                    end else if (hop_done && !hop_moved) begin
                        phase        <= TRACK_SETTLE;
                        gear_acquire <= 1'b1;
                        track_timer  <= '0;
                        blocked      <= !hop_given;
                    end else if (hop_done) begin
                        phase        <= TRACK_SETTLE;
                        gear_acquire <= 1'b1;
                        track_timer  <= '0;
                        math         <= MATH_NEAR;
                        if (moving_up)
                            gain_up <= hop_gain;
                        else
                            gain_down <= hop_gain;
                        if (moving_up) begin
                            lower_up   <= limit_magnitude(hop_size);
                            lower_down <= upper_down;
                            upper_up   <= limit_magnitude(hop_size);
                        end else begin
                            upper_down <= limit_magnitude(hop_size);
                            upper_up   <= lower_up;
                            lower_down <= limit_magnitude(hop_size);
                        end
                    end
                end

                // acquisition gear while the loop settles on the new band
                TRACK_SETTLE: begin
                    track_timer <= track_timer + 7'd1;
                    if (!tracking) begin
                        phase        <= LOOP_IDLE;
                        gear_acquire <= 1'b0;
                        math         <= MATH_NONE;
                        math_wait    <= 1'b0;
                    end else if (track_timer == 7'(MOVE_GEAR - 1) && math == MATH_NONE && !math_wait) begin
                        phase        <= TRACK_WATCH;
                        gear_acquire <= 1'b0;
                    end
                end

                default: phase <= LOOP_IDLE;
            endcase
        end
    end

endmodule
