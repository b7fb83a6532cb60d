`timescale 1ns/1ps
// Proportional-integral loop filter at the reference rate, in fine LSBs:
// u = I - Kp c, then I = I - Ki c. The integrator carries 16 fractional bits
// and every increment (Ki in 2^-16 LSB, Kp in 2^-7 LSB, times the gear) is an
// exact multiple of 2^-16, so codes of +1 and -1 cancel exactly. The gear
// scales the increments only, and only the output is cut to the DCO word.
module pll_filter #(
    parameter logic [14:0] WORD_RESET = 15'h4000,
    parameter logic [15:0] GAIN_RESET = 16'h8D0B
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        preset,
    input  logic        run,
    input  logic        acquire,
    input  logic [14:0] preset_word,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic        negative,
    input  logic [3:0]  magnitude,
    output logic [14:0] word_next
);

    localparam int TOP = (128 << 16) - 1;

    logic [22:0] integ;

    // gains and their odd multiples
    // These are registered so that the code, which arrives late, only selects
    // among settled values; a GAIN write therefore acts one cycle later. The
    // gear is a shift after the selection.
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

    // |c| as a one-hot select, taken on the falling edge with the TDC capture
    logic       step_negative;
    logic [8:1] step_select;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_negative <= 1'b0;
            step_select   <= '0;
        end else begin
            step_negative <= negative;
            for (int m = 1; m <= 8; m++)
                step_select[m] <= magnitude == 4'(m);
        end
    end

    // steps for this code and gear
    logic [10:0] kp_selected;
    logic [10:0] ki_selected;
    logic [12:0] p_step;
    logic [14:0] i_step;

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

    assign p_step = acquire ? {kp_selected, 2'b00} : {2'b00, kp_selected};
    assign i_step = acquire ? {ki_selected, 4'b0000} : {4'b0000, ki_selected};

    // output word in 1/256 LSB: floor(u / 256) = I[22:8] - 2 Kp c, since the
    // proportional term has no bits below 2^-8
    logic signed [16:0] u_word;
    logic signed [24:0] i_next;
    logic [14:0]        u_clipped;
    logic [22:0]        i_clipped;

    assign u_word = step_negative ? $signed({2'b00, integ[22:8]}) + $signed({3'b000, p_step, 1'b0})
                                  : $signed({2'b00, integ[22:8]}) - $signed({3'b000, p_step, 1'b0});
    assign i_next = step_negative ? $signed({2'b00, integ}) + $signed({10'd0, i_step})
                                  : $signed({2'b00, integ}) - $signed({10'd0, i_step});

    assign u_clipped = u_word < 0 ? 15'd0 : (u_word > 17'sd32767 ? 15'h7FFF : 15'(u_word));
    assign i_clipped = i_next < 0 ? 23'd0 : (i_next > 25'(TOP) ? 23'(TOP) : 23'(i_next));

    assign word_next = preset ? preset_word : (run ? u_clipped : integ[22:8]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integ <= {WORD_RESET, 8'h00};
        else if (preset)
            integ <= {preset_word, 8'h00};
        else if (run)
            integ <= i_clipped;
    end

endmodule
