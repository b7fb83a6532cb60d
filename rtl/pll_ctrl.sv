`timescale 1ns/1ps
// ADPLL logic: registers, TDC decode, PI filter and sequencer on ref_clk, and
// the frequency counter, fine word and dither on fclk (the DCO divided by 8).
// The TDC is captured on the falling edge of ref_clk and the filter updates on
// the next rising edge; the new word reaches the DCO two to three fclk periods
// later, through the synchroniser.
module pll_ctrl #(
    parameter logic [15:0] CTRL_RESET = 16'h0000,
    parameter logic [15:0] NDIV_RESET = 16'd20,
    parameter logic [15:0] BAND_RESET = 16'd16,
    parameter logic [15:0] GAIN_RESET = 16'h8D0B,
    parameter logic [15:0] FINE_RESET = 16'h4000,
    parameter logic [15:0] LOAD_RESET = 16'h0000
) (
    input  logic              ref_clk,
    input  logic              fclk,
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

    // resets
    logic ref_rst_n;
    logic fclk_rst_n;

    pll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    pll_reset_sync fclk_reset (.clk(fclk), .rst_n(rst_n), .rst_sync_n(fclk_rst_n));

    // registers
    logic        enable;
    logic        manual;
    logic        clear_lol;
    logic [4:0]  ndiv;
    logic [4:0]  band;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [14:0] fine_preset;
    logic        load;
    logic [4:0]  band_now;
    logic        busy;
    logic        band_hold;
    logic        seq_error_set;
    logic [3:0]  seq_error_code;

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
        .clear_lol      (clear_lol),
        .ndiv           (ndiv),
        .band           (band),
        .kp             (kp),
        .ki             (ki),
        .fine_preset    (fine_preset),
        .load           (load),
        .error          (error),
        .lock           (lock),
        .lol            (lol),
        .busy           (busy),
        .band_hold      (band_hold),
        .band_now       (band_now),
        .load_now       (load_sel),
        .seq_error_set  (seq_error_set),
        .seq_error_code (seq_error_code)
    );

    // TDC capture
    // q and late come from the TDC's own latches, which settle within 8D plus
    // the sense amplifier's delay of the rising edge and hold for the cycle.
    // They are decoded ahead of the falling-edge capture, without a
    // synchroniser, and the filter takes its steps on the same edge, so only
    // the additions are left for the second half cycle.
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

    // frequency count
    logic [9:0] fcount;

    pll_fcount #(.WIDTH(10)) counter (
        .fclk       (fclk),
        .fclk_rst_n (fclk_rst_n),
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .count      (fcount)
    );

    // lock detection and sequencer
    logic watch_acquire;
    logic watch_lock;
    logic watch_loss;
    logic acquired;
    logic settled;
    logic count_ok;
    logic lost;
    logic filter_preset;
    logic filter_run;
    logic gear_acquire;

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
        .clear_lol     (clear_lol),
        .acquired      (acquired),
        .settled       (settled),
        .count_ok      (count_ok),
        .lost          (lost),
        .watch_acquire (watch_acquire),
        .watch_lock    (watch_lock),
        .watch_loss    (watch_loss),
        .filter_preset (filter_preset),
        .filter_run    (filter_run),
        .gear_acquire  (gear_acquire),
        .dco_en        (dco_en),
        .div_rst       (div_rst),
        .lock          (lock),
        .lol           (lol),
        .band_hold     (band_hold),
        .busy          (busy),
        .error_set     (seq_error_set),
        .error_code    (seq_error_code)
    );

    // loop filter and dither
    logic [14:0] word_next;

    pll_filter #(
        .WORD_RESET (FINE_RESET[14:0]),
        .GAIN_RESET (GAIN_RESET)
    ) filter (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .preset      (filter_preset),
        .run         (filter_run),
        .acquire     (gear_acquire),
        .preset_word (fine_preset),
        .kp          (kp),
        .ki          (ki),
        .negative    (code_decoded < 0),
        .magnitude   (4'(code_decoded < 0 ? -code_decoded : code_decoded)),
        .word_next   (word_next)
    );

    pll_dither #(.WORD_RESET(FINE_RESET[14:0])) dither (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .word_next  (word_next),
        .fclk       (fclk),
        .fclk_rst_n (fclk_rst_n),
        .fine       (fine),
        .dith       (dith)
    );

    // coarse bank, divider ratio and load
    // The bank connects 31 - band capacitor units: two binary MSBs and seven
    // equal thermometer units, so the band code rises with frequency.
    function automatic logic [8:0] bank_code(input logic [4:0] band_code);
        logic [4:0] units;
        logic [6:0] thermometer;
        units = 5'd31 - band_code;
        for (int k = 0; k < 7; k++)
            thermometer[k] = k < int'(units[2:0]);
        return {units[4:3], thermometer};
    endfunction

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            band_now         <= BAND_RESET[4:0];
            {band_m, band_t} <= bank_code(BAND_RESET[4:0]);
            load_sel         <= LOAD_RESET[0];
            p                <= NDIV_RESET[4:2];
            s                <= NDIV_RESET[1:0];
        end else begin
            band_now         <= band;
            {band_m, band_t} <= bank_code(band);
            load_sel         <= load;
            p                <= ndiv[4:2];
            s                <= ndiv[1:0];
        end
    end

endmodule
