`timescale 1ns/1ps
// Code qualification for acquisition, lock and loss of lock. Every verdict
// includes the code of the current cycle, so a saturated code blocks lock on
// the very edge it arrives. The lock window also counts fclk: 64 reference
// cycles hold exactly 8N fclk periods in lock, and the count must be within
// one of that.
module pll_lock (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              watch_acquire,
    input  logic              watch_lock,
    input  logic              watch_loss,
    input  logic signed [4:0] code,
    input  logic              saturated,
    input  logic [4:0]        ndiv,
    input  logic [9:0]        fcount,
    output logic              acquired,
    output logic              settled,
    output logic              count_ok,
    output logic              lost
);

    localparam int ACQUIRE_RUN = 16;
    localparam int LOCK_RUN = 64;
    localparam int LOSS_RUN = 32;

    logic [4:0] magnitude;
    logic       near;
    logic       good;
    logic       far;

    assign magnitude = code[4] ? 5'(-code) : 5'(code);
    assign near = !saturated && magnitude <= 5'd2;
    assign good = !saturated && magnitude <= 5'd1;
    assign far  = saturated || magnitude > 5'd4;

    // no lock window until the Gray count pipeline carries real samples
    logic [2:0] warmup;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            warmup <= 3'd4;
        else if (warmup != 3'd0)
            warmup <= warmup - 3'd1;
    end

    // acquisition run
    logic [3:0] near_run;

    assign acquired = watch_acquire && near && near_run == 4'(ACQUIRE_RUN - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            near_run <= '0;
        else if (!watch_acquire || !near)
            near_run <= '0;
        else if (near_run != 4'(ACQUIRE_RUN - 1))
            near_run <= near_run + 4'd1;
    end

    // lock window and its fclk count
    logic [5:0] good_run;
    logic [9:0] window_start;
    logic [9:0] window_count;
    logic [9:0] expected;
    logic       restart;

    assign settled = watch_lock && warmup == 3'd0 && good && good_run == 6'(LOCK_RUN - 1);

    assign window_count = fcount - window_start;
    assign expected = {2'b00, ndiv, 3'b000};
    assign count_ok = window_count == expected
                   || window_count == expected + 10'd1
                   || window_count == expected - 10'd1;

    assign restart = !watch_lock || warmup != 3'd0 || !good || settled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run     <= '0;
            window_start <= '0;
        end else if (restart) begin
            good_run     <= '0;
            window_start <= fcount;
        end else begin
            good_run     <= good_run + 6'd1;
        end
    end

    // loss of lock
    logic [6:0] saturated_history;
    logic [4:0] far_run;
    logic [3:0] saturated_count;

    always_comb begin
        saturated_count = 4'(saturated);
        for (int k = 0; k < 7; k++)
            saturated_count = saturated_count + 4'(saturated_history[k]);
    end

    assign lost = watch_loss
               && (saturated_count >= 4'd4 || (far && far_run == 5'(LOSS_RUN - 1)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            saturated_history <= '0;
            far_run           <= '0;
        end else if (!watch_loss) begin
            saturated_history <= '0;
            far_run           <= '0;
        end else begin
            saturated_history <= {saturated_history[5:0], saturated};
            if (!far)
                far_run <= '0;
            else if (far_run != 5'(LOSS_RUN - 1))
                far_run <= far_run + 5'd1;
        end
    end

endmodule
