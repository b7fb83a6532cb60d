`timescale 1ns/1ps
// Start-up and lock sequencer at the reference rate. A cold start runs the
// calibrations in order (band, load, fine word, loop gain, band steps) and
// waits for lock, and a loss of lock re-tests the loads and the fine word at
// the band it has. Manual mode goes straight to the lock wait with the
// register presets. Outputs to the analog side are registered from the next
// state, so none of them glitches.
module pll_seq #(
    parameter logic ENABLE_RESET = 1'b0,
    parameter logic MANUAL_RESET = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic       track,
    input  logic       clear_lol,
    input  logic       acquired,
    input  logic       settled,
    input  logic       count_ok,
    input  logic       lost,
    input  logic       band_still,
    input  logic       cal_finished,
    input  logic       cal_failed,
    input  logic [3:0] cal_error,
    input  logic       steps_ready,
    input  logic       loop_finished,
    input  logic       loop_failed,
    output logic [3:0] state_code,
    output logic       entry,
    output logic       modulus_test,
    output logic       relocking,
    output logic       watch_acquire,
    output logic       watch_lock,
    output logic       watch_loss,
    output logic       tracking,
    output logic       dco_en,
    output logic       div_rst,
    output logic       lock,
    output logic       lol,
    output logic       busy,
    output logic       cal_done,
    output logic       error_set,
    output logic [3:0] error_code
);

    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        RESET       = 4'd1,
        BIAS        = 4'd2,
        BAND_SEARCH = 4'd3,
        LOAD_SELECT = 4'd4,
        FINE_FLL    = 4'd5,
        ALIGN       = 4'd6,
        ACQUIRE     = 4'd7,
        GAIN_CAL    = 4'd8,
        REACQUIRE   = 4'd9,
        STEP_CAL    = 4'd10,
        LOCK_WAIT   = 4'd11,
        LOCKED      = 4'd12,
        HALT        = 4'd13
    } state_t;

    localparam int RESET_CYCLES = 4;
    localparam int BIAS_CYCLES = 100;
    localparam int ALIGN_CYCLES = 2;
    localparam int ACQUIRE_LEAST = 200;
    localparam int LOCK_TIMEOUT = 5000;

    localparam state_t START_STATE =
        state_t'(!ENABLE_RESET ? IDLE : (MANUAL_RESET ? LOCK_WAIT : RESET));

    state_t      state;
    state_t      state_next;
    logic [7:0]  dwell;
    logic [12:0] attempt;

    // A loss of lock in the middle of a tracking pulse ends the pulse at
    // once, and LOCK stays high until the band it moved is back at the DCO,
    // because the band may move after lock only while LOCK is high.
    logic        losing;

    // next state
    always_comb begin
        state_next = state;
        case (state)
            IDLE:        if (enable) state_next = state_t'(manual ? LOCK_WAIT : RESET);
            RESET:       if (dwell == 8'(RESET_CYCLES - 1)) state_next = BIAS;
            BIAS:        if (dwell == 8'(BIAS_CYCLES - 1)) state_next = BAND_SEARCH;
            BAND_SEARCH: if (cal_failed) state_next = HALT;
                         else if (cal_finished) state_next = LOAD_SELECT;
            LOAD_SELECT: if (cal_failed) state_next = HALT;
                         else if (cal_finished) state_next = FINE_FLL;
            FINE_FLL:    if (cal_finished) state_next = ALIGN;
            ALIGN:       if (dwell == 8'(ALIGN_CYCLES - 1)) state_next = ACQUIRE;
            ACQUIRE:     if (acquired && (relocking || dwell >= 8'(ACQUIRE_LEAST - 1)))
                             state_next = state_t'(relocking ? LOCK_WAIT : GAIN_CAL);
            GAIN_CAL:    if (loop_failed) state_next = HALT;
                         else if (loop_finished) state_next = REACQUIRE;
            REACQUIRE:   if (acquired && steps_ready) state_next = STEP_CAL;
            STEP_CAL:    if (loop_finished) state_next = LOCK_WAIT;
            LOCK_WAIT:   if (settled && count_ok) state_next = LOCKED;
            LOCKED:      if ((lost || losing) && band_still) state_next = state_t'(manual ? LOCK_WAIT : LOAD_SELECT);
            HALT:        state_next = HALT;
            default:     state_next = IDLE;
        endcase
        if (!enable)
            state_next = IDLE;
    end

    assign state_code = state;

    // the divider's S goes to 3 for load select, registered with the state
    assign modulus_test = state_next == LOAD_SELECT;

    // code watchers for this edge
    assign watch_acquire = state == ACQUIRE || state == REACQUIRE;
    assign watch_lock    = state == LOCK_WAIT;
    assign watch_loss    = state == LOCKED;
    assign tracking      = state == LOCKED && !manual && track && cal_done && !lost && !losing;

    // errors 2, 3, 4 and 8 from the calibrations, 5 and 7 here
    logic attempting;
    logic timed_out;

    assign attempting = state != IDLE && state != LOCKED && state != HALT;
    assign timed_out  = attempting && attempt == 13'(LOCK_TIMEOUT - 1) && state_next != LOCKED && enable;

    always_comb begin
        error_set  = 1'b0;
        error_code = 4'd0;
        if (cal_failed && enable) begin
            error_set  = 1'b1;
            error_code = cal_error;
        end else if (loop_failed && enable) begin
            error_set  = 1'b1;
            error_code = 4'd8;
        end else if (timed_out) begin
            error_set  = 1'b1;
            error_code = 4'd5;
        end else if (state == LOCK_WAIT && settled && !count_ok && enable) begin
            error_set  = 1'b1;
            error_code = 4'd7;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START_STATE;
            entry     <= 1'b0;
            dwell     <= '0;
            attempt   <= '0;
            relocking <= 1'b0;
            losing    <= 1'b0;
            cal_done  <= 1'b0;
            dco_en    <= START_STATE != IDLE && START_STATE != RESET;
            div_rst   <= START_STATE != LOCK_WAIT;
            lock      <= 1'b0;
            lol       <= 1'b0;
        end else begin
            state <= state_next;
            entry <= state_next != state;
            if (state_next != state)
                dwell <= '0;
            else if (dwell != 8'd255)
                dwell <= dwell + 8'd1;

            if (!attempting)
                attempt <= '0;
            else if (attempt != 13'(LOCK_TIMEOUT))
                attempt <= attempt + 13'd1;

            losing <= state == LOCKED && state_next == LOCKED && (lost || losing);

            if (state_next == IDLE || state_next == LOCKED)
                relocking <= 1'b0;
            else if (state == LOCKED && state_next == LOAD_SELECT)
                relocking <= 1'b1;

            if (state_next == IDLE || state_next == HALT)
                cal_done <= 1'b0;
            else if (state == STEP_CAL && loop_finished)
                cal_done <= 1'b1;

            dco_en  <= state_next != IDLE && state_next != RESET && state_next != HALT;
            div_rst <= state_next == IDLE || state_next == RESET || state_next == BIAS
                    || state_next == BAND_SEARCH || state_next == FINE_FLL || state_next == HALT
                    || (state_next == ALIGN && state_next != state);
            lock    <= state_next == LOCKED;

            if (lost)
                lol <= 1'b1;
            else if (clear_lol)
                lol <= 1'b0;
        end
    end

    assign busy = state != IDLE && state != LOCKED && state != HALT;

endmodule
