`timescale 1ns/1ps
// Start-up and lock sequencer at the reference rate. Automatic mode starts the
// ring, waits for the bias, releases the divider on a reference edge, acquires
// at the high gear and waits for lock at the nominal gains. Manual mode runs
// the loop from the preset registers straight into the lock wait. Outputs are
// registered from the next state, so none of them glitches.
module pll_seq #(
    parameter logic ENABLE_RESET = 1'b0,
    parameter logic MANUAL_RESET = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic       clear_lol,
    input  logic       acquired,
    input  logic       settled,
    input  logic       count_ok,
    input  logic       lost,
    output logic       watch_acquire,
    output logic       watch_lock,
    output logic       watch_loss,
    output logic       filter_preset,
    output logic       filter_run,
    output logic       gear_acquire,
    output logic       dco_en,
    output logic       div_rst,
    output logic       lock,
    output logic       lol,
    output logic       band_hold,
    output logic       busy,
    output logic       error_set,
    output logic [3:0] error_code
);

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        RESET     = 3'd1,
        BIAS      = 3'd2,
        ALIGN     = 3'd3,
        ACQUIRE   = 3'd4,
        LOCK_WAIT = 3'd5,
        LOCKED    = 3'd6
    } state_t;

    localparam int RESET_CYCLES = 4;
    localparam int BIAS_CYCLES = 100;
    localparam int ALIGN_CYCLES = 2;
    localparam int LOCK_TIMEOUT = 5000;

    localparam state_t START_STATE =
        state_t'(!ENABLE_RESET ? IDLE : (MANUAL_RESET ? LOCK_WAIT : RESET));

    state_t      state;
    state_t      state_next;
    logic [6:0]  dwell;
    logic        entering;
    logic [12:0] attempt;
    logic        locked_before;

    // next state
    always_comb begin
        state_next = state;
        case (state)
            IDLE:      if (enable) state_next = state_t'(manual ? LOCK_WAIT : RESET);
            RESET:     if (dwell == 7'(RESET_CYCLES - 1)) state_next = BIAS;
            BIAS:      if (dwell == 7'(BIAS_CYCLES - 1)) state_next = ALIGN;
            ALIGN:     if (dwell == 7'(ALIGN_CYCLES - 1)) state_next = ACQUIRE;
            ACQUIRE:   if (acquired) state_next = LOCK_WAIT;
            LOCK_WAIT: if (settled && count_ok) state_next = LOCKED;
            LOCKED:    if (lost) state_next = state_t'(manual ? LOCK_WAIT : ALIGN);
            default:   state_next = IDLE;
        endcase
        if (!enable)
            state_next = IDLE;
    end

    assign entering = state_next != state;


    // code watchers and filter control for this edge
    assign watch_acquire = state == ACQUIRE;
    assign watch_lock    = state == LOCK_WAIT;
    assign watch_loss    = state == LOCKED;
    assign filter_preset = state == IDLE || state == RESET || state == BIAS;
    assign filter_run    = state == ACQUIRE || state == LOCK_WAIT || state == LOCKED;
    assign gear_acquire  = state == ACQUIRE;

    // errors 5 and 7
    logic attempting;
    logic timed_out;

    assign attempting = state == ACQUIRE || state == LOCK_WAIT;
    assign timed_out  = attempting && attempt == 13'(LOCK_TIMEOUT - 1) && state_next != LOCKED
                     && enable;

    always_comb begin
        error_set  = 1'b0;
        error_code = 4'd0;
        if (timed_out) begin
            error_set  = 1'b1;
            error_code = 4'd5;
        end else if (state == LOCK_WAIT && settled && !count_ok && enable) begin
            error_set  = 1'b1;
            error_code = 4'd7;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START_STATE;
            dwell         <= '0;
            attempt       <= '0;
            locked_before <= 1'b0;
            dco_en        <= START_STATE != IDLE && START_STATE != RESET;
            div_rst       <= START_STATE != LOCK_WAIT;
            lock          <= 1'b0;
            lol           <= 1'b0;
        end else begin
            state <= state_next;
            if (entering)
                dwell <= '0;
            else if (dwell != 7'd127)
                dwell <= dwell + 7'd1;

            if (!attempting)
                attempt <= '0;
            else if (attempt != 13'(LOCK_TIMEOUT))
                attempt <= attempt + 13'd1;

            dco_en  <= state_next != IDLE && state_next != RESET;
            div_rst <= state_next == IDLE || state_next == RESET || state_next == BIAS
                    || (state_next == ALIGN && entering);
            lock    <= state_next == LOCKED;

            if (state_next == IDLE)
                locked_before <= 1'b0;
            else if (state_next == LOCKED)
                locked_before <= 1'b1;

            if (lost)
                lol <= 1'b1;
            else if (clear_lol)
                lol <= 1'b0;
        end
    end

    // After the first lock the band moves only while LOCK is high
    assign band_hold = locked_before && !lock;
    assign busy = state != IDLE && state != LOCKED;

endmodule
