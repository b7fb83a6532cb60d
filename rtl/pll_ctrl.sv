`timescale 1ns/1ps
// ADPLL logic: registers, TDC decode, PI filter, calibrations and sequencer on
// ref_clk, and the frequency counters, DCO words and dither on fclk (the DCO
// divided by 8). The TDC is captured and the filter updated on the falling
// edge of ref_clk, and the band and fine words reach the DCO together two to
// three fclk periods later. div_clk only clocks the load-select check.
module pll_ctrl #(
    parameter logic [15:0] CTRL_RESET = 16'h0000,
    parameter logic [15:0] NDIV_RESET = 16'd20,
    parameter logic [15:0] BAND_RESET = 16'd16,
    parameter logic [15:0] GAIN_RESET = 16'h4E31,
    parameter logic [15:0] FINE_RESET = 16'h4000,
    parameter logic [15:0] LOAD_RESET = 16'h0000
) (
    input  logic              ref_clk,
    input  logic              fclk,
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic [15:0]       q,
    input  logic              late,
    output logic [6:0]        band_t,
    output logic [1:0]        band_m,
    output logic [6:0]        fine,
    output logic [2:0]        dith,
    output logic              load_sel,
    output logic [2:0]        p,
    output logic [1:0]        s,
    output logic              div_rst,
    output logic              dco_en,
    output logic              lock,
    output logic              lol,
    input  logic [3:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    input  logic              reg_we,
    output logic [15:0]       reg_rdata,
    output logic signed [4:0] code_used,
    output logic [3:0]        error
);

    // sequencer states that the datapath decodes, as encoded in pll_seq
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] RESET       = 4'd1;
    localparam logic [3:0] BIAS        = 4'd2;
    localparam logic [3:0] BAND_SEARCH = 4'd3;
    localparam logic [3:0] LOAD_SELECT = 4'd4;
    localparam logic [3:0] FINE_FLL    = 4'd5;
    localparam logic [3:0] ALIGN       = 4'd6;
    localparam logic [3:0] ACQUIRE     = 4'd7;
    localparam logic [3:0] GAIN_CAL    = 4'd8;
    localparam logic [3:0] REACQUIRE   = 4'd9;
    localparam logic [3:0] STEP_CAL    = 4'd10;
    localparam logic [3:0] HALT        = 4'd13;

    // resets
    logic ref_rst_n;
    logic fclk_rst_n;

    pll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    pll_reset_sync fclk_reset (.clk(fclk), .rst_n(rst_n), .rst_sync_n(fclk_rst_n));

    // registers
    logic        enable;
    logic        manual;
    logic        track;
    logic        clear_lol;
    logic [4:0]  ndiv;
    logic [4:0]  band;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [14:0] fine_preset;
    logic        load;
    logic [4:0]  band_now;
    logic [3:0]  state;
    logic        busy;
    logic        cal_done;
    logic        seq_error_set;
    logic [3:0]  seq_error_code;
    logic        gain_write;
    logic [15:0] gain_value;

    pll_regs #(
        .CTRL_RESET (CTRL_RESET),
        .NDIV_RESET (NDIV_RESET),
        .BAND_RESET (BAND_RESET),
        .GAIN_RESET (GAIN_RESET),
        .FINE_RESET (FINE_RESET),
        .LOAD_RESET (LOAD_RESET)
    ) regs (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .reg_rdata      (reg_rdata),
        .enable         (enable),
        .manual         (manual),
        .track          (track),
        .clear_lol      (clear_lol),
        .ndiv           (ndiv),
        .band           (band),
        .kp             (kp),
        .ki             (ki),
        .fine_preset    (fine_preset),
        .load           (load),
        .error          (error),
        .gain_write     (gain_write),
        .gain_value     (gain_value),
        .lock           (lock),
        .lol            (lol),
        .busy           (busy),
        .cal_done       (cal_done),
        .band_now       (band_now),
        .load_now       (load_sel),
        .state          (state),
        .seq_error_set  (seq_error_set),
        .seq_error_code (seq_error_code)
    );

    // TDC capture
    // q and late come from the TDC's own latches, which settle within 8D plus
    // the sense amplifier's delay of the rising edge and hold for the cycle.
    // They are decoded without a synchroniser, and the filter takes the code
    // on the same falling edge that captures it.
    logic signed [4:0] code_decoded;
    logic              saturated_decoded;
    logic signed [4:0] code;
    logic              saturated;

    tdc_decode decode (
        .q         (q),
        .late      (late),
        .code      (code_decoded),
        .saturated (saturated_decoded)
    );

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            code      <= '0;
            saturated <= 1'b0;
        end else begin
            code      <= code_decoded;
            saturated <= saturated_decoded;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            code_used <= '0;
        else
            code_used <= code;
    end

    // frequency count and divider check
    logic [9:0] fcount;
    logic       check_request;
    logic [7:0] check_limit;
    logic       check_done;
    logic [7:0] check_count;

    pll_fcount #(.WIDTH(10)) counter (
        .fclk       (fclk),
        .fclk_rst_n (fclk_rst_n),
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .count      (fcount)
    );

    pll_divcheck divider_check (
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .fclk       (fclk),
        .fclk_rst_n (fclk_rst_n),
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .request    (check_request),
        .limit      (check_limit),
        .done       (check_done),
        .count      (check_count)
    );

    // lock detection and sequencer
    logic watch_acquire;
    logic watch_lock;
    logic watch_loss;
    logic band_still;
    logic acquired;
    logic settled;
    logic count_ok;
    logic lost;
    logic entry;
    logic modulus_test;
    logic relocking;
    logic tracking;
    logic cal_finished;
    logic cal_failed;
    logic [3:0] cal_error;
    logic steps_ready;
    logic loop_finished;
    logic loop_failed;

    pll_lock lock_detect (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .watch_acquire (watch_acquire),
        .watch_lock    (watch_lock),
        .watch_loss    (watch_loss),
        .code          (code),
        .saturated     (saturated),
        .ndiv          (ndiv),
        .fcount        (fcount),
        .acquired      (acquired),
        .settled       (settled),
        .count_ok      (count_ok),
        .lost          (lost)
    );

    pll_seq #(
        .ENABLE_RESET (CTRL_RESET[0]),
        .MANUAL_RESET (CTRL_RESET[1])
    ) sequencer (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .manual        (manual),
        .track         (track),
        .clear_lol     (clear_lol),
        .acquired      (acquired),
        .settled       (settled),
        .count_ok      (count_ok),
        .lost          (lost),
        .band_still    (band_still),
        .cal_finished  (cal_finished),
        .cal_failed    (cal_failed),
        .cal_error     (cal_error),
        .steps_ready   (steps_ready),
        .loop_finished (loop_finished),
        .loop_failed   (loop_failed),
        .state_code    (state),
        .entry         (entry),
        .modulus_test  (modulus_test),
        .relocking     (relocking),
        .watch_acquire (watch_acquire),
        .watch_lock    (watch_lock),
        .watch_loss    (watch_loss),
        .tracking      (tracking),
        .dco_en        (dco_en),
        .div_rst       (div_rst),
        .lock          (lock),
        .lol           (lol),
        .busy          (busy),
        .cal_done      (cal_done),
        .error_set     (seq_error_set),
        .error_code    (seq_error_code)
    );

    // shared serial arithmetic
    logic        cal_arith_start;
    logic        cal_arith_divide;
    logic [4:0]  cal_arith_bits;
    logic [15:0] cal_arith_a;
    logic [31:0] cal_arith_b;
    logic        loop_arith_start;
    logic        loop_arith_divide;
    logic        loop_arith_chain;
    logic [4:0]  loop_arith_bits;
    logic [15:0] loop_arith_a;
    logic [31:0] loop_arith_b;
    logic        arith_done;
    logic [31:0] arith_result;

    pll_muldiv arithmetic (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .start  (cal_arith_start || loop_arith_start),
        .divide (cal_arith_start ? cal_arith_divide : loop_arith_divide),
        .chain  (!cal_arith_start && loop_arith_chain),
        .round  (1'b1),
        .bits   (cal_arith_start ? cal_arith_bits : loop_arith_bits),
        .a      (cal_arith_start ? cal_arith_a : loop_arith_a),
        .b      (cal_arith_start ? cal_arith_b : loop_arith_b),
        .done   (arith_done),
        .result (arith_result)
    );

    // calibrations
    // the integrator leaves the filter in 1/64 LSB here
    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0] integ;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        cal_band_write;
    logic [4:0]  cal_band_value;
    logic        cal_load_write;
    logic        cal_load_value;
    logic [14:0] cal_word;
    logic        cal_gain_write;
    logic [11:0] cal_gain_scaled;
    logic [11:0] counted_step;
    logic        counted_below;

    pll_cal calibration (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .abort         (state == IDLE || state == HALT),
        .start_search  (entry && state == BAND_SEARCH),
        .start_load    (entry && state == LOAD_SELECT),
        .start_fll     (entry && state == FINE_FLL),
        .relock        (relocking),
        .ndiv          (ndiv),
        .band_now      (band_now),
        .fcount        (fcount),
        .check_request (check_request),
        .check_limit   (check_limit),
        .check_done    (check_done),
        .check_count   (check_count),
        .band_write    (cal_band_write),
        .band_value    (cal_band_value),
        .load_write    (cal_load_write),
        .load_value    (cal_load_value),
        .word          (cal_word),
        .done          (cal_finished),
        .error_set     (cal_failed),
        .error_code    (cal_error),
        .gain_write    (cal_gain_write),
        .gain_scaled   (cal_gain_scaled),
        .steps_valid   (steps_ready),
        .counted_step  (counted_step),
        .counted_below (counted_below),
        .arith_start   (cal_arith_start),
        .arith_divide  (cal_arith_divide),
        .arith_bits    (cal_arith_bits),
        .arith_a       (cal_arith_a),
        .arith_b       (cal_arith_b),
        .arith_done    (arith_done),
        .arith_quotient (arith_result[15:0])
    );

    logic               loop_band_write;
    logic [4:0]         loop_band_value;
    logic               loop_jump;
    logic signed [13:0] loop_amount;
    logic               loop_hold;
    logic               loop_freeze;
    logic               loop_pulse;
    logic               loop_pulse_short;
    logic [4:0]         loop_pulse_band;
    logic               loop_gear;
    logic               loop_gain_write;
    logic [11:0]        loop_gain_scaled;

    pll_loopcal loop_calibration (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .abort         (state == IDLE || state == HALT),
        .start_gain    (entry && state == GAIN_CAL),
        .start_step    (entry && state == STEP_CAL),
        .tracking      (tracking),
        .code          (code),
        .saturated     (saturated),
        .integ_now     (integ[22:10]),
        .band_now      (band_now),
        .kp            (kp),
        .ndiv          (ndiv),
        .counted_step  (counted_step),
        .counted_below (counted_below),
        .band_write    (loop_band_write),
        .band_value    (loop_band_value),
        .jump          (loop_jump),
        .amount        (loop_amount),
        .hold          (loop_hold),
        .freeze        (loop_freeze),
        .pulse         (loop_pulse),
        .pulse_short   (loop_pulse_short),
        .pulse_band    (loop_pulse_band),
        .gear_acquire  (loop_gear),
        .done          (loop_finished),
        .error_set     (loop_failed),
        .gain_write    (loop_gain_write),
        .gain_scaled   (loop_gain_scaled),
        .arith_start   (loop_arith_start),
        .arith_divide  (loop_arith_divide),
        .arith_chain   (loop_arith_chain),
        .arith_bits    (loop_arith_bits),
        .arith_a       (loop_arith_a),
        .arith_b       (loop_arith_b),
        .arith_done    (arith_done),
        .arith_result  (arith_result)
    );

    // GAIN from Kp in 2^-13 LSB: Kp in 2^-9 LSB, and Ki = Kp/40 in 2^-15 LSB,
    // a tenth of the scaled value, taken as 51/512 of it
    logic [11:0] gain_scaled;
    logic [8:0]  ki_full;
    logic [8:0]  kp_full;

    assign gain_write  = cal_gain_write || loop_gain_write;
    assign gain_scaled = cal_gain_write ? cal_gain_scaled : loop_gain_scaled;
    assign ki_full     = 9'(({1'b0, gain_scaled, 5'd0} + {2'b00, gain_scaled, 4'd0} + {5'd0, gain_scaled, 1'b0}
                             + {6'd0, gain_scaled} + 18'd256) >> 9);
    assign kp_full     = 9'((13'(gain_scaled) + 13'd8) >> 4);
    assign gain_value  = {ki_full > 9'd255 ? 8'd255 : (ki_full == 9'd0 ? 8'd1 : ki_full[7:0]),
                          kp_full > 9'd255 ? 8'd255 : (kp_full == 9'd0 ? 8'd1 : kp_full[7:0])};

    // band, load, jump and the hop's controls, registered together so that a
    // band switch and its fine jump go out in the same slot
    logic               filter_jump;
    logic signed [13:0] filter_amount;
    logic               filter_hold;
    logic               filter_freeze;
    logic               bank_pulse;
    logic               bank_short;
    logic [4:0]         bank_pulse_band;
    logic               from_registers;

    assign from_registers = state == IDLE || manual;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            band_now           <= BAND_RESET[4:0];
            load_sel           <= LOAD_RESET[0];
            filter_jump        <= 1'b0;
            filter_amount      <= '0;
            filter_hold        <= 1'b0;
            filter_freeze      <= 1'b0;
            bank_pulse         <= 1'b0;
            bank_short         <= 1'b0;
            bank_pulse_band    <= '0;
            p                  <= NDIV_RESET[4:2];
            s                  <= NDIV_RESET[1:0];
        end else begin
            if (from_registers)
                band_now <= band;
            else if (cal_band_write)
                band_now <= cal_band_value;
            else if (loop_band_write)
                band_now <= loop_band_value;

            if (from_registers)
                load_sel <= load;
            else if (cal_load_write)
                load_sel <= cal_load_value;

            filter_jump        <= loop_jump;
            filter_amount      <= loop_amount;
            filter_hold        <= loop_hold;
            filter_freeze      <= loop_freeze;
            bank_pulse         <= loop_pulse;
            bank_short         <= loop_pulse_short;
            bank_pulse_band    <= loop_pulse_band;

            // the load test counts at N' = 4P + 3
            p <= ndiv[4:2];
            s <= modulus_test ? 2'd3 : ndiv[1:0];
        end
    end

    // The band on its way to the DCO. In lock fclk is 100 MHz or more, so a
    // slot reaches the bank within two reference cycles; the band counts as
    // still once it has not changed for three and no change is coming.
    logic [4:0] band_sent;
    logic [4:0] band_before;
    logic [1:0] band_age;

    assign band_sent  = bank_pulse ? bank_pulse_band : band_now;
    assign band_still = band_age == 2'd3 && band_sent == band_before && !bank_pulse && !loop_pulse && !loop_band_write;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            band_before <= BAND_RESET[4:0];
            band_age    <= '0;
        end else begin
            band_before <= band_sent;
            if (band_sent != band_before)
                band_age <= '0;
            else if (band_age != 2'd3)
                band_age <= band_age + 2'd1;
        end
    end

    // loop filter and dither
    logic        filter_preset;
    logic        filter_run;
    logic        gear_acquire;
    logic [14:0] preset_word;
    logic [14:0] word_next;

    assign filter_preset = state == IDLE || state == RESET || state == BIAS || state == HALT
                        || state == BAND_SEARCH || state == LOAD_SELECT || state == FINE_FLL;
    assign filter_run    = !filter_preset && state != ALIGN && state != GAIN_CAL && !filter_hold;
    assign gear_acquire  = state == ACQUIRE || state == REACQUIRE || loop_gear;
    assign preset_word   = (state == BAND_SEARCH || state == LOAD_SELECT || state == FINE_FLL) ? cal_word
                                                                                              : fine_preset;

    pll_filter #(
        .WORD_RESET (FINE_RESET[14:0]),
        .GAIN_RESET (GAIN_RESET)
    ) filter (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .preset      (filter_preset),
        .run         (filter_run),
        .acquire     (gear_acquire),
        .freeze      (filter_freeze),
        .preset_word (preset_word),
        .amount      (filter_amount),
        .jump        (filter_jump),
        .kp          (kp),
        .ki          (ki),
        .negative    (code_decoded < 0),
        .magnitude   (4'(code_decoded < 0 ? -code_decoded : code_decoded)),
        .word_next   (word_next),
        .integ       (integ)
    );

    pll_dither #(
        .WORD_RESET (FINE_RESET[14:0]),
        .BAND_RESET (BAND_RESET[4:0])
    ) dither (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .word_next  (word_next),
        .band_next  (band_sent),
        .short_next (bank_short),
        .fclk       (fclk),
        .fclk_rst_n (fclk_rst_n),
        .fine       (fine),
        .dith       (dith),
        .band_t     (band_t),
        .band_m     (band_m)
    );

endmodule
