`timescale 1ns/1ps
// Proportional-integral loop filter in fine LSBs, updated on the falling edge
// of ref_clk that captures the TDC: u = I + A - Kp c, then I = I + J - Ki c,
// where A is an amount added to the word and J the same amount when it jumps
// the integrator with a band switch. The integrator has 16 fractional bits, Ki
// is in 2^-15 LSB and Kp in 2^-9 LSB, so every step is exact and only the
// output is rounded, to the nearest 1/256 LSB. A held filter keeps the
// integrator and gives its rounded value plus A. A frozen one gives the mean
// of its recent words and ramps at the mean of its recent steps, so that the
// word goes on following a drift.
module pll_filter #(
    parameter logic [14:0] WORD_RESET = 15'h4000,
    parameter logic [15:0] GAIN_RESET = 16'h4E31
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               preset,
    input  logic               run,
    input  logic               acquire,
    input  logic               freeze,
    input  logic [14:0]        preset_word,
    input  logic signed [13:0] amount,
    input  logic               jump,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic               negative,
    input  logic [3:0]         magnitude,
    output logic [14:0]        word_next,
    output logic [22:0]        integ
);

    localparam int TOP = (128 << 16) - 1;

    // gains and their odd multiples
    // Registered, so that the late code only selects among settled values
    logic [7:0]  kp_base;
    logic [7:0]  ki_base;
    logic [10:0] kp_times3, kp_times5, kp_times7;
    logic [10:0] ki_times3, ki_times5, ki_times7;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_base   <= GAIN_RESET[7:0];
            ki_base   <= GAIN_RESET[15:8];
            kp_times3 <= 11'(GAIN_RESET[7:0]) * 11'd3;
            kp_times5 <= 11'(GAIN_RESET[7:0]) * 11'd5;
            kp_times7 <= 11'(GAIN_RESET[7:0]) * 11'd7;
            ki_times3 <= 11'(GAIN_RESET[15:8]) * 11'd3;
            ki_times5 <= 11'(GAIN_RESET[15:8]) * 11'd5;
            ki_times7 <= 11'(GAIN_RESET[15:8]) * 11'd7;
        end else begin
            kp_base   <= kp;
            ki_base   <= ki;
            kp_times3 <= 11'(kp) * 11'd3;
            kp_times5 <= 11'(kp) * 11'd5;
            kp_times7 <= 11'(kp) * 11'd7;
            ki_times3 <= 11'(ki) * 11'd3;
            ki_times5 <= 11'(ki) * 11'd5;
            ki_times7 <= 11'(ki) * 11'd7;
        end
    end

    // amount in 1/64 LSB, added ahead of the code
    logic signed [26:0] amount_term;
    logic signed [26:0] jumped;
    logic signed [26:0] raised;

    assign amount_term = 27'(amount) <<< 10;
    assign raised = $signed({4'b0000, integ}) + amount_term;
    assign jumped = jump ? raised : $signed({4'b0000, integ});

    // The live code. A frozen filter does not use it.
    logic       code_negative;
    logic [3:0] code_magnitude;

    assign code_negative  = negative;
    assign code_magnitude = freeze ? 4'd0 : magnitude;

    // steps for this code and gear
    logic [8:1]  step_select;
    logic [10:0] kp_selected;
    logic [10:0] ki_selected;
    logic [11:0] p_step;
    logic [13:0] i_step;

    always_comb
        for (int m = 1; m <= 8; m++)
            step_select[m] = code_magnitude == 4'(m);

    assign kp_selected = ({11{step_select[1]}} & 11'(kp_base))
                       | ({11{step_select[2]}} & (11'(kp_base) << 1))
                       | ({11{step_select[3]}} & kp_times3)
                       | ({11{step_select[4]}} & (11'(kp_base) << 2))
                       | ({11{step_select[5]}} & kp_times5)
                       | ({11{step_select[6]}} & (kp_times3 << 1))
                       | ({11{step_select[7]}} & kp_times7)
                       | ({11{step_select[8]}} & (11'(kp_base) << 3));

    assign ki_selected = ({11{step_select[1]}} & 11'(ki_base))
                       | ({11{step_select[2]}} & (11'(ki_base) << 1))
                       | ({11{step_select[3]}} & ki_times3)
                       | ({11{step_select[4]}} & (11'(ki_base) << 2))
                       | ({11{step_select[5]}} & ki_times5)
                       | ({11{step_select[6]}} & (ki_times3 << 1))
                       | ({11{step_select[7]}} & ki_times7)
                       | ({11{step_select[8]}} & (11'(ki_base) << 3));

    // Kp in 2^-9 LSB, x2 in the acquisition gear; Ki in 2^-16 LSB (twice its
    // register units), x4 in the acquisition gear
    assign p_step = acquire ? {kp_selected, 1'b0} : {1'b0, kp_selected};
    assign i_step = acquire ? {ki_selected, 3'b000} : {2'b00, ki_selected, 1'b0};

    // output word, rounded to 1/256 LSB
    // The proportional term is a multiple of 2^-9, so only the integrator's
    // bits down to 2^-9 take part in the rounding.
    logic signed [19:0] u_half;
    logic signed [19:0] u_word;
    logic [16:0]        integ_rounded;
    logic signed [17:0] held_word;
    logic signed [26:0] i_next;
    logic [14:0]        u_clipped;
    logic [14:0]        held_clipped;
    logic [22:0]        i_clipped;

    // freeze
    logic signed [20:0] word_mean;
    logic signed [20:0] slope_mean;
    logic signed [15:0] slope_frozen;
    logic signed [21:0] offset_frozen;
    logic signed [21:0] offset_now;
    logic signed [21:0] word_frozen;
    logic signed [17:0] frozen_rounded;
    logic [14:0]        frozen_clipped;
    logic               frozen_before;
    logic signed [14:0] step_taken;

    assign u_half = 20'(raised >>> 7) + 20'sd1;
    assign u_word = code_negative ? (u_half + $signed({8'd0, p_step})) >>> 1
                                  : (u_half - $signed({8'd0, p_step})) >>> 1;
    assign i_next = freeze ? jumped + 27'(slope_frozen)
                           : (code_negative ? jumped + $signed({13'd0, i_step})
                                            : jumped - $signed({13'd0, i_step}));

    assign integ_rounded = ({1'b0, integ[22:7]} + 17'd1) >> 1;
    assign held_word = $signed({1'b0, integ_rounded}) + (18'(amount) <<< 2);

    assign u_clipped = u_word < 0 ? 15'd0 : (u_word > 20'sd32767 ? 15'h7FFF : 15'(u_word));
    assign held_clipped = held_word < 0 ? 15'd0 : (held_word > 18'sd32767 ? 15'h7FFF : 15'(held_word));
    assign i_clipped = i_next < 0 ? 23'd0 : (i_next > 27'(TOP) ? 23'(TOP) : 23'(i_next));

    // Freeze. Inside one TDC code the loop wanders, so the word and the
    // integrator's slope on any one update can be well off the frequency and
    // the drift that the loop follows on average (a frozen word off by 0.1 MHz
    // slides the phase 2 ps a cycle). The filter keeps running means of its
    // word, over about 16 updates, and of the integrator's step, over about
    // 32, and a frozen filter ramps its integrator by the mean step and gives
    // the mean word, advanced by the mean's lag of 16 steps, that far above
    // the integrator. Means in 2^-12 LSB (word) and 2^-21 LSB (step).
    assign step_taken     = code_negative ? $signed({1'b0, i_step}) : -$signed({1'b0, i_step});
    assign slope_frozen   = 16'((slope_mean + 21'sd16) >>> 5);
    assign offset_now     = frozen_before ? offset_frozen
                                          : 22'(word_mean) + 22'(slope_frozen) - $signed({3'b000, integ[22:4]});
    assign word_frozen    = $signed({3'b000, integ[22:4]}) + offset_now + (22'(amount) <<< 6);
    assign frozen_rounded = 18'((word_frozen + 22'sd8) >>> 4);
    assign frozen_clipped = frozen_rounded < 0 ? 15'd0
                          : (frozen_rounded > 18'sd32767 ? 15'h7FFF : 15'(frozen_rounded));

    assign word_next = preset ? preset_word : (run ? (freeze ? frozen_clipped : u_clipped) : held_clipped);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ         <= {WORD_RESET, 8'h00};
            word_mean     <= $signed({2'b00, WORD_RESET, 4'd0});
            slope_mean    <= '0;
            offset_frozen <= '0;
            frozen_before <= 1'b0;
        end else begin
            if (preset)
                integ <= {preset_word, 8'h00};
            else if (run)
                integ <= i_clipped;

            frozen_before <= freeze && run;
            if (freeze && run && !frozen_before)
                offset_frozen <= offset_now;
            if (preset) begin
                word_mean  <= $signed({2'b00, preset_word, 4'd0});
                slope_mean <= '0;
            end else if (run && !freeze) begin
                word_mean  <= word_mean + (($signed({2'b00, u_clipped, 4'd0}) - word_mean + 21'sd8) >>> 4);
                slope_mean <= slope_mean + (((21'(step_taken) <<< 5) - slope_mean + 21'sd16) >>> 5);
            end
        end
    end

endmodule
