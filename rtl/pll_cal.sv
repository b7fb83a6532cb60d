`timescale 1ns/1ps
// Calibrations that count the DCO: band search, load select and the fine
// FLL. Every frequency is a count of fclk periods over a window of reference
// cycles, scaled to a 128-cycle window (3.125 MHz a count), so the target is
// 16N. The arithmetic runs on the shared serial unit beside the windows: the
// load-select bands come from the first two search probes, taking the DCO
// period as linear in band, and the base gains and the counted band step
// from the FLL.
module pll_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start_search,
    input  logic        start_load,
    input  logic        start_fll,
    input  logic        relock,
    input  logic [4:0]  ndiv,
    input  logic [4:0]  band_now,
    input  logic [9:0]  fcount,
    output logic        check_request,
    output logic [7:0]  check_limit,
    input  logic        check_done,
    input  logic [7:0]  check_count,
    output logic        band_write,
    output logic [4:0]  band_value,
    output logic        load_write,
    output logic        load_value,
    output logic [14:0] word,
    output logic        done,
    output logic        error_set,
    output logic [3:0]  error_code,
    output logic        gain_write,
    output logic [11:0] gain_scaled,
    output logic        steps_valid,
    output logic [11:0] counted_step,
    output logic        counted_below,
    output logic        arith_start,
    output logic        arith_divide,
    output logic [4:0]  arith_bits,
    output logic [15:0] arith_a,
    output logic [31:0] arith_b,
    input  logic        arith_done,
    input  logic [15:0] arith_quotient
);

    // windows in reference cycles
    localparam int SETTLE = 7;
    localparam int LOAD_SETTLE = 2;
    localparam int CHECK_TIMEOUT = 128;

    typedef enum logic [1:0] {
        WINDOW_NONE  = 2'd0,
        WINDOW_SHORT = 2'd1,
        WINDOW_LONG  = 2'd2,
        WINDOW_FLL   = 2'd3
    } window_t;

    // fine words in 1/256 LSB
    localparam logic [14:0] FINE_MID = 15'h4000;
    localparam logic [14:0] FINE_TOP = 15'h7FFF;
    localparam logic [14:0] FINE_LOW = 15'h2000;
    localparam logic [14:0] FINE_HIGH = 15'h6000;

    // 2^22 over the counts of 0.65, 1.0 and 1.45 GHz (208, 320, 464)
    localparam logic [15:0] PERIOD_065 = 16'd20165;
    localparam logic [15:0] PERIOD_100 = 16'd13107;
    localparam logic [15:0] PERIOD_145 = 16'd9039;

    typedef enum logic [3:0] {
        CAL_IDLE      = 4'd0,
        SEARCH        = 4'd1,
        SEARCH_ZERO   = 4'd2,
        SEARCH_TOP    = 4'd3,
        SEARCH_BOTTOM = 4'd4,
        SEARCH_FINISH = 4'd5,
        LOAD_BAND     = 4'd6,
        LOAD_PREPARE  = 4'd7,
        LOAD_CHECK    = 4'd8,
        LOAD_FINISH   = 4'd9,
        FLL_LOW       = 4'd10,
        FLL_HIGH      = 4'd11,
        FLL_FINISH    = 4'd12
    } phase_t;

    phase_t phase;

    // target and divider test
    logic [11:0] target;
    logic [5:0]  test_modulus;
    logic [6:0]  test_expected;

    assign target = {3'b000, ndiv, 4'b0000};
    assign test_modulus = {1'b0, ndiv[4:2], 2'b11};
    assign test_expected = {test_modulus, 1'b0};
    assign check_limit = 8'({test_modulus, 1'b0}) + 8'(test_modulus);

    // counting window
    logic [6:0]  wait_count;
    logic        measuring;
    logic [9:0]  window_start;
    window_t     window;
    logic        measured;
    logic [9:0]  window_count;

    assign measured = measuring && wait_count == 7'd0;
    assign window_count = fcount - window_start;

    function automatic logic [6:0] window_cycles(input window_t length);
        case (length)
            WINDOW_SHORT: window_cycles = 7'd31;
            WINDOW_LONG:  window_cycles = 7'd63;
            default:      window_cycles = 7'd127;
        endcase
    endfunction

    // search state
    logic [4:0]  probe_bit;
    logic [4:0]  result;
    logic [2:0]  probe_index;
    logic [11:0] probe_count;
    logic [4:0]  lo_band, hi_band;
    logic [11:0] lo_count, hi_count;
    logic [4:0]  found;
    logic [11:0] first_count, second_count;
    logic [4:0]  second_band;

    assign probe_count = probe_index < 3'd3 ? {window_count, 2'b00} : {1'b0, window_count, 1'b0};

    // The last two probes count 64 cycles and their bands are adjacent, and
    // the found band is one of them or the other neighbour of the last one,
    // so one of the two is always a neighbour with a long count. The last
    // probe's count is kept as one end of the bracket, and the one before it
    // apart.
    logic        last_below;
    logic [4:0]  third_band;
    logic [11:0] third_count;
    logic [4:0]  last_band;
    logic [11:0] last_count;
    logic [4:0]  neighbour_band;
    logic [11:0] neighbour_count;

    assign last_band       = last_below ? lo_band : hi_band;
    assign last_count      = last_below ? lo_count : hi_count;
    assign neighbour_band  = found == last_band ? third_band : last_band;
    assign neighbour_count = found == last_band ? third_count : last_count;

    // load select state
    logic [1:0]  test_index;
    logic        test_load;
    logic [1:0]  pass;
    logic [6:0]  check_timer;
    logic [4:0]  test_band [3];

    // FLL state
    logic [11:0] fll_low, fll_high;

    // arithmetic program
    localparam logic [3:0] MATH_SEARCH_LAST = 4'd4;
    localparam logic [3:0] MATH_FLL = 4'd5;
    localparam logic [3:0] MATH_GAINS = 4'd6;
    localparam logic [3:0] MATH_LAST = 4'd7;

    logic        math_run;
    logic [3:0]  math_pc;
    logic [3:0]  math_last;
    logic        math_wait;
    logic [15:0] quotient;

    assign quotient = arith_quotient;

    logic [15:0] period_first, period_second;
    logic [15:0] period_low, period_high;
    logic [4:0]  band_low;
    logic        periods_rise;
    logic [15:0] period_span;
    logic [15:0] period_target;
    logic [15:0] period_distance;
    logic [10:0] fll_offset;
    logic [11:0] fll_span;
    logic [12:0] fll_sum;
    logic [12:0] fll_error;
    logic [12:0] neighbour_twice;
    logic [12:0] neighbour_distance;
    logic [14:0] ndiv_times998;

    assign band_low      = second_band < 5'd16 ? second_band : 5'd16;
    assign period_low    = second_band < 5'd16 ? period_second : period_first;
    assign period_high   = second_band < 5'd16 ? period_first : period_second;
    assign periods_rise  = period_low > period_high;
    assign period_span   = period_low - period_high;
    assign period_target = math_pc == 4'd2 ? PERIOD_065 : (math_pc == 4'd3 ? PERIOD_100 : PERIOD_145);
    assign period_distance = period_low > period_target ? period_low - period_target
                                                        : period_target - period_low;
    assign fll_span  = $signed(fll_high - fll_low) > 0 ? fll_high - fll_low : 12'd1;
    assign fll_sum   = 13'(fll_low) + 13'(fll_high);
    assign fll_error = target >= fll_low ? 13'(target - fll_low) : 13'(fll_low - target);
    assign neighbour_twice = {neighbour_count, 1'b0};
    assign neighbour_distance = fll_sum >= neighbour_twice ? fll_sum - neighbour_twice : neighbour_twice - fll_sum;
    assign ndiv_times998 = {ndiv, 10'd0} - {6'd0, ndiv, 4'd0} - {7'd0, ndiv, 3'd0} - {9'd0, ndiv, 1'b0};

    // Operands of each step, every quotient rounded to the nearest. A
    // quotient of k bits takes its dividend shifted up by 16 - k.
    always_comb begin
        arith_divide = 1'b1;
        arith_bits   = 5'd12;
        arith_a      = 16'(fll_span);
        arith_b      = '0;
        case (math_pc)
            4'd0: begin
                arith_bits = 5'd16;
                arith_a    = 16'(first_count);
                arith_b    = 32'h0040_0000;
            end
            4'd1: begin
                arith_bits = 5'd16;
                arith_a    = 16'(second_count);
                arith_b    = 32'h0040_0000;
            end
            4'd2, 4'd3, 4'd4: begin
                arith_bits = 5'd7;
                arith_a    = periods_rise ? period_span : 16'd0;
                arith_b    = 32'(period_distance) << 12;
            end
            4'd5: begin
                arith_bits = 5'd11;
                arith_b    = 32'(fll_error) << 15;
            end
            4'd6:
                arith_b = 32'(ndiv_times998) << 4;
            default:
                arith_b = 32'(neighbour_distance) << 15;
        endcase
    end

    // band offset from the lower of the two first probes
    function automatic logic [4:0] band_estimate(input logic [4:0] base, input logic above,
                                                 input logic [15:0] offset);
        logic signed [7:0] band;
        logic [5:0]        clamped;
        clamped = offset > 16'd63 ? 6'd63 : offset[5:0];
        band = above ? $signed({3'b000, base}) + $signed({2'b00, clamped})
                     : $signed({3'b000, base}) - $signed({2'b00, clamped});
        if (band < 0)
            band_estimate = 5'd0;
        else if (band > 8'sd31)
            band_estimate = 5'd31;
        else
            band_estimate = band[4:0];
    endfunction

    // fine word from the FLL, clamped to the fine range
    logic signed [12:0] fll_word;

    assign fll_word = target >= fll_low ? 13'sd512 + $signed({2'b00, fll_offset})
                                        : 13'sd512 - $signed({2'b00, fll_offset});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= CAL_IDLE;
            wait_count    <= '0;
            measuring     <= 1'b0;
            window_start  <= '0;
            window        <= WINDOW_NONE;
            probe_bit     <= '0;
            result        <= '0;
            probe_index   <= '0;
            lo_band       <= '0;
            hi_band       <= '0;
            lo_count      <= '0;
            hi_count      <= '0;
            last_below    <= 1'b0;
            third_band    <= '0;
            third_count   <= '0;
            found         <= '0;
            first_count   <= '0;
            second_count  <= '0;
            second_band   <= '0;
            test_index    <= '0;
            test_load     <= 1'b0;
            pass          <= '0;
            check_timer   <= '0;
            for (int k = 0; k < 3; k++)
                test_band[k] <= '0;
            fll_low       <= '0;
            fll_high      <= '0;
            check_request <= 1'b0;
            band_write    <= 1'b0;
            band_value    <= '0;
            load_write    <= 1'b0;
            load_value    <= 1'b0;
            word          <= FINE_MID;
            done          <= 1'b0;
            error_set     <= 1'b0;
            error_code    <= '0;
            gain_write    <= 1'b0;
            gain_scaled   <= '0;
            math_run      <= 1'b0;
            math_pc       <= '0;
            math_last     <= '0;
            math_wait     <= 1'b0;
            arith_start   <= 1'b0;
            period_first  <= '0;
            period_second <= '0;
            fll_offset    <= '0;
            steps_valid   <= 1'b0;
            counted_step  <= '0;
            counted_below <= 1'b0;
        end else begin
            check_request <= 1'b0;
            band_write    <= 1'b0;
            load_write    <= 1'b0;
            done          <= 1'b0;
            error_set     <= 1'b0;
            gain_write    <= 1'b0;
            arith_start   <= 1'b0;

            // window timing
            if (wait_count != 7'd0)
                wait_count <= wait_count - 7'd1;
            else if (!measuring && phase != CAL_IDLE && window != WINDOW_NONE) begin
                window_start <= fcount;
                measuring    <= 1'b1;
                wait_count   <= window_cycles(window);
            end

            // arithmetic; a done seen while our own start is still out
            // belongs to an earlier operation
            if (math_run && !math_wait && !arith_start) begin
                arith_start <= 1'b1;
                math_wait   <= 1'b1;
            end
            if (arith_done && math_wait && !arith_start) begin
                math_wait <= 1'b0;
                case (math_pc)
                    4'd0: period_first <= quotient;
                    4'd1: period_second <= quotient;
                    4'd2, 4'd3, 4'd4:
                        test_band[2'(math_pc - 4'd2)] <= periods_rise
                            ? band_estimate(band_low, period_low > period_target, quotient)
                            : (math_pc == 4'd2 ? 5'd0 : (math_pc == 4'd3 ? 5'd16 : 5'd31));
                    4'd5: fll_offset <= quotient > 16'd2047 ? 11'd2047 : quotient[10:0];
                    4'd6: gain_scaled <= quotient > 16'd4095 ? 12'd4095 : quotient[11:0];
                    default: begin
                        counted_step  <= quotient > 16'd4095 ? 12'd4095 : quotient[11:0];
                        counted_below <= neighbour_band < found;
                        steps_valid   <= 1'b1;
                    end
                endcase
                if (math_pc == math_last)
                    math_run <= 1'b0;
                math_pc <= math_pc + 4'd1;
            end

            if (abort) begin
                phase     <= CAL_IDLE;
                measuring <= 1'b0;
                math_run  <= 1'b0;
                math_wait <= 1'b0;
            end else case (phase)
                CAL_IDLE: begin
                    window    <= WINDOW_NONE;
                    measuring <= 1'b0;
                    if (start_search) begin
                        phase       <= SEARCH;
                        probe_bit   <= 5'b10000;
                        result      <= '0;
                        probe_index <= '0;
                        steps_valid <= 1'b0;
                        band_write  <= 1'b1;
                        band_value  <= 5'd16;
                        word        <= FINE_MID;
                        wait_count  <= 7'(SETTLE - 1);
                        window      <= WINDOW_SHORT;
                    end else if (start_load) begin
                        phase      <= LOAD_BAND;
                        test_index <= '0;
                        pass       <= 2'b11;
                        word       <= FINE_MID;
                        if (!relock) begin
                            band_write <= 1'b1;
                            band_value <= test_band[0];
                        end
                        wait_count <= 7'(SETTLE - 1);
                    end else if (start_fll) begin
                        phase      <= FLL_LOW;
                        word       <= FINE_LOW;
                        wait_count <= 7'(SETTLE - 1);
                        window     <= WINDOW_FLL;
                    end
                end

                // binary search over the bands at mid fine
                SEARCH: if (measured) begin
                    logic below;
                    logic [4:0] kept;
                    below = probe_count < target;
                    kept  = below ? result | probe_bit : result;
                    if (probe_index == 3'd3) begin
                        third_band  <= band_now;
                        third_count <= probe_count;
                    end
                    last_below <= below;
                    if (probe_index == 3'd0)
                        first_count <= probe_count;
                    if (probe_index == 3'd1) begin
                        second_count <= probe_count;
                        second_band  <= band_now;
                        math_run     <= 1'b1;
                        math_pc      <= '0;
                        math_last    <= MATH_SEARCH_LAST;
                    end
                    if (below) begin
                        lo_band  <= band_now;
                        lo_count <= probe_count;
                    end else begin
                        hi_band  <= band_now;
                        hi_count <= probe_count;
                    end
                    result      <= kept;
                    probe_index <= probe_index + 3'd1;
                    measuring   <= 1'b0;
                    if (probe_bit == 5'b00001) begin
                        if (kept == 5'd31) begin
                            phase      <= SEARCH_TOP;
                            band_write <= 1'b1;
                            band_value <= 5'd31;
                            word       <= FINE_TOP;
                        end else if (kept == 5'd0) begin
                            phase      <= SEARCH_ZERO;
                            band_write <= 1'b1;
                            band_value <= 5'd0;
                        end else begin
                            phase <= SEARCH_FINISH;
                        end
                        wait_count <= 7'(SETTLE - 1);
                        window     <= WINDOW_LONG;
                    end else begin
                        probe_bit  <= probe_bit >> 1;
                        band_write <= 1'b1;
                        band_value <= kept | (probe_bit >> 1);
                        wait_count <= 7'(SETTLE - 1);
                        window     <= window_t'(probe_index < 3'd2 ? WINDOW_SHORT : WINDOW_LONG);
                    end
                end

                // band 0 at mid fine, then at its slowest fine
                SEARCH_ZERO: if (measured) begin
                    measuring <= 1'b0;
                    if (probe_count < target) begin
                        lo_band  <= 5'd0;
                        lo_count <= probe_count;
                        phase    <= SEARCH_FINISH;
                    end else begin
                        phase      <= SEARCH_BOTTOM;
                        word       <= 15'h0000;
                        wait_count <= 7'(SETTLE - 1);
                    end
                end

                SEARCH_BOTTOM: if (measured) begin
                    measuring <= 1'b0;
                    if (probe_count > target) begin
                        phase      <= CAL_IDLE;
                        error_set  <= 1'b1;
                        error_code <= 4'd3;
                    end else begin
                        word       <= FINE_MID;
                        phase      <= SEARCH_FINISH;
                        last_below <= 1'b0;
                        lo_band    <= 5'd0;
                        lo_count   <= target;
                    end
                end

                SEARCH_TOP: if (measured) begin
                    measuring <= 1'b0;
                    if (probe_count < target) begin
                        phase      <= CAL_IDLE;
                        error_set  <= 1'b1;
                        error_code <= 4'd2;
                    end else begin
                        word       <= FINE_MID;
                        phase      <= SEARCH_FINISH;
                        last_below <= 1'b1;
                        hi_band    <= 5'd31;
                        hi_count   <= target;
                    end
                end

                // the nearer of the bracketing bands, once the load-select
                // bands are worked out
                SEARCH_FINISH: begin
                    window    <= WINDOW_NONE;
                    measuring <= 1'b0;
                    if (!math_run && !band_write) begin
                        found      <= (target - lo_count <= hi_count - target) ? lo_band : hi_band;
                        band_write <= 1'b1;
                        band_value <= (target - lo_count <= hi_count - target) ? lo_band : hi_band;
                        done       <= 1'b1;
                        phase      <= CAL_IDLE;
                    end
                end

                // each load at each test band, the divider at N' = 4P + 3
                LOAD_BAND: if (wait_count == 7'd0) begin
                    phase      <= LOAD_PREPARE;
                    test_load  <= 1'b0;
                    load_write <= 1'b1;
                    load_value <= 1'b0;
                    wait_count <= 7'(LOAD_SETTLE);
                end

                LOAD_PREPARE: if (wait_count == 7'd0) begin
                    phase         <= LOAD_CHECK;
                    check_request <= 1'b1;
                    check_timer   <= '0;
                end

                LOAD_CHECK: begin
                    check_timer <= check_timer + 7'd1;
                    if (check_done || check_timer == 7'(CHECK_TIMEOUT - 1)) begin
                        if (!check_done || check_count + 8'd1 < 8'(test_expected)
                            || check_count > 8'(test_expected) + 8'd1)
                            pass[test_load] <= 1'b0;
                        if (!test_load) begin
                            phase      <= LOAD_PREPARE;
                            test_load  <= 1'b1;
                            load_write <= 1'b1;
                            load_value <= 1'b1;
                            wait_count <= 7'(LOAD_SETTLE);
                        end else if (relock || test_index == 2'd2) begin
                            phase <= LOAD_FINISH;
                        end else begin
                            phase      <= LOAD_BAND;
                            test_index <= test_index + 2'd1;
                            band_write <= 1'b1;
                            band_value <= test_band[test_index + 2'd1];
                            wait_count <= 7'(SETTLE - 1);
                        end
                    end
                end

                LOAD_FINISH: begin
                    phase      <= CAL_IDLE;
                    load_write <= 1'b1;
                    load_value <= !pass[0];
                    if (pass == 2'b00) begin
                        error_set  <= 1'b1;
                        error_code <= 4'd4;
                    end else begin
                        done <= 1'b1;
                        if (!relock) begin
                            band_write <= 1'b1;
                            band_value <= found;
                        end
                    end
                end

                // fine FLL at two codes
                FLL_LOW: if (measured) begin
                    fll_low    <= {2'b00, window_count};
                    measuring  <= 1'b0;
                    word       <= FINE_HIGH;
                    wait_count <= 7'(SETTLE - 1);
                    phase      <= FLL_HIGH;
                end

                FLL_HIGH: if (measured) begin
                    fll_high  <= {2'b00, window_count};
                    measuring <= 1'b0;
                    window    <= WINDOW_NONE;
                    phase     <= FLL_FINISH;
                    math_run  <= 1'b1;
                    math_pc   <= MATH_FLL;
                    math_last <= relock ? MATH_FLL : MATH_LAST;
                end

                FLL_FINISH: begin
                    if (math_pc > (relock ? MATH_FLL : MATH_GAINS) && !done) begin
                        word  <= fll_word < 0 ? 15'h0000
                                 : (fll_word > 13'sd2047 ? 15'h7FF0 : {fll_word[10:0], 4'b0000});
                        if (!relock)
                            gain_write <= 1'b1;
                        done  <= 1'b1;
                        phase <= CAL_IDLE;
                    end
                end

                default: phase <= CAL_IDLE;
            endcase
        end
    end

endmodule
