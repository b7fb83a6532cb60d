`timescale 1ns/1ps
// Divider check for load select: the fclk periods in exactly 16 periods of
// div_clk, whose Gray count is synchronised into fclk. The window opens and
// closes on the fclk edges that first see a new count, so both ends have the
// same latency and a right divider of modulus N' gives 2N' +- 1. The request
// and the answer cross as toggles, and the answer holds until the next request.
module pll_divcheck (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       fclk,
    input  logic       fclk_rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       request,
    input  logic [7:0] limit,
    output logic       done,
    output logic [7:0] count
);

    localparam int PERIODS = 16;

    // div_clk side
    logic       div_rst_n;
    logic [4:0] div_binary;
    logic [4:0] div_gray;

    pll_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(div_rst_n));

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 5'd1;
            div_gray   <= div_binary ^ (div_binary >> 1);
        end
    end

    // fclk side
    logic [4:0] gray_seen;
    logic [4:0] periods_seen;
    logic       request_toggle;
    logic       request_seen;
    logic       request_last;
    logic       answer_toggle;
    logic [7:0] answer;
    logic [4:0] first_period;
    logic [7:0] elapsed;
    logic [7:0] fclk_periods;
    logic       waiting;
    logic       counting;

    pll_sync #(.WIDTH(5)) gray_sync (.clk(fclk), .rst_n(fclk_rst_n), .d(div_gray), .q(gray_seen));
    pll_sync #(.WIDTH(1)) request_sync (.clk(fclk), .rst_n(fclk_rst_n), .d(request_toggle),
                                        .q(request_seen));

    always_comb begin
        periods_seen = gray_seen;
        for (int k = 3; k >= 0; k--)
            periods_seen[k] = periods_seen[k + 1] ^ gray_seen[k];
    end

    always_ff @(posedge fclk or negedge fclk_rst_n) begin
        if (!fclk_rst_n) begin
            request_last  <= 1'b0;
            answer_toggle <= 1'b0;
            answer        <= '0;
            first_period  <= '0;
            elapsed       <= '0;
            fclk_periods  <= '0;
            waiting       <= 1'b0;
            counting      <= 1'b0;
        end else begin
            request_last <= request_seen;
            if (request_seen != request_last) begin
                first_period <= periods_seen;
                elapsed      <= '0;
                waiting      <= 1'b1;
                counting     <= 1'b0;
            end else if (waiting || counting) begin
                elapsed <= elapsed + 8'd1;
                if (elapsed == limit) begin
                    answer        <= '0;
                    answer_toggle <= !answer_toggle;
                    waiting       <= 1'b0;
                    counting      <= 1'b0;
                end else if (waiting && periods_seen != first_period) begin
                    first_period <= periods_seen;
                    fclk_periods <= '0;
                    waiting      <= 1'b0;
                    counting     <= 1'b1;
                end else if (counting) begin
                    fclk_periods <= fclk_periods + 8'd1;
                    if (5'(periods_seen - first_period) == 5'(PERIODS)) begin
                        answer        <= fclk_periods + 8'd1;
                        answer_toggle <= !answer_toggle;
                        counting      <= 1'b0;
                    end
                end
            end
        end
    end

    // reference side
    logic answer_seen;
    logic answer_last;

    pll_sync #(.WIDTH(1)) answer_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(answer_toggle),
                                       .q(answer_seen));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            request_toggle <= 1'b0;
            answer_last    <= 1'b0;
            done           <= 1'b0;
            count          <= '0;
        end else begin
            if (request)
                request_toggle <= !request_toggle;
            answer_last <= answer_seen;
            done        <= answer_seen != answer_last;
            if (answer_seen != answer_last)
                count <= answer;
        end
    end

endmodule
