`timescale 1ns/1ps
// Register file on the reference clock. NDIV, BAND and LOAD are written only
// while the loop is disabled, and NDIV only inside 16..24, and the
// calibrations write GAIN. The error code holds the last error until the next
// start or the next accepted NDIV write.
module pll_regs #(
    parameter logic [15:0] CTRL_RESET = 16'h0000,
    parameter logic [15:0] NDIV_RESET = 16'd20,
    parameter logic [15:0] BAND_RESET = 16'd16,
    parameter logic [15:0] GAIN_RESET = 16'h4E31,
    parameter logic [15:0] FINE_RESET = 16'h4000,
    parameter logic [15:0] LOAD_RESET = 16'h0000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        enable,
    output logic        manual,
    output logic        track,
    output logic        clear_lol,
    output logic [4:0]  ndiv,
    output logic [4:0]  band,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [14:0] fine_preset,
    output logic        load,
    output logic [3:0]  error,
    input  logic        gain_write,
    input  logic [15:0] gain_value,
    input  logic        lock,
    input  logic        lol,
    input  logic        busy,
    input  logic        cal_done,
    input  logic [4:0]  band_now,
    input  logic        load_now,
    input  logic [3:0]  state,
    input  logic        seq_error_set,
    input  logic [3:0]  seq_error_code
);

    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] NDIV   = 4'd1;
    localparam logic [3:0] BAND   = 4'd2;
    localparam logic [3:0] GAIN   = 4'd3;
    localparam logic [3:0] FINE   = 4'd4;
    localparam logic [3:0] LOAD   = 4'd5;
    localparam logic [3:0] STATUS = 4'd6;
    localparam logic [3:0] SEQ    = 4'd7;

    localparam logic [3:0] ERROR_NDIV_RANGE = 4'd1;
    localparam logic [3:0] ERROR_ENABLED    = 4'd6;

    logic write_ctrl;
    logic write_ndiv;
    logic write_locked;
    logic ndiv_in_range;

    assign write_ctrl    = reg_we && reg_addr == CTRL;
    assign write_ndiv    = reg_we && reg_addr == NDIV;
    assign write_locked  = reg_we && (reg_addr == NDIV || reg_addr == BAND || reg_addr == LOAD);
    assign ndiv_in_range = reg_wdata >= 16'd16 && reg_wdata <= 16'd24;
    assign clear_lol     = write_ctrl && reg_wdata[3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= CTRL_RESET[0];
            manual      <= CTRL_RESET[1];
            track       <= CTRL_RESET[2];
            ndiv        <= NDIV_RESET[4:0];
            band        <= BAND_RESET[4:0];
            kp          <= GAIN_RESET[7:0];
            ki          <= GAIN_RESET[15:8];
            fine_preset <= FINE_RESET[14:0];
            load        <= LOAD_RESET[0];
            error       <= 4'd0;
        end else begin
            if (write_ctrl) begin
                enable <= reg_wdata[0];
                manual <= reg_wdata[1];
                track  <= reg_wdata[2];
            end
            if (reg_we && reg_addr == BAND && !enable)
                band <= reg_wdata[4:0];
            if (gain_write) begin
                kp <= gain_value[7:0];
                ki <= gain_value[15:8];
            end else if (reg_we && reg_addr == GAIN) begin
                kp <= reg_wdata[7:0];
                ki <= reg_wdata[15:8];
            end
            if (reg_we && reg_addr == FINE)
                fine_preset <= reg_wdata[14:0];
            if (reg_we && reg_addr == LOAD && !enable)
                load <= reg_wdata[0];
            if (write_ndiv && !enable && ndiv_in_range)
                ndiv <= reg_wdata[4:0];

            // error code, register writes first
            if (write_locked && enable)
                error <= ERROR_ENABLED;
            else if (write_ndiv && !ndiv_in_range)
                error <= ERROR_NDIV_RANGE;
            else if (write_ndiv)
                error <= 4'd0;
            else if (write_ctrl && reg_wdata[0] && !enable)
                error <= 4'd0;
            else if (seq_error_set)
                error <= seq_error_code;
        end
    end

    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {13'd0, track, manual, enable};
            NDIV:    reg_rdata = {11'd0, ndiv};
            BAND:    reg_rdata = {11'd0, band};
            GAIN:    reg_rdata = {ki, kp};
            FINE:    reg_rdata = {1'b0, fine_preset};
            LOAD:    reg_rdata = {15'd0, load};
            STATUS:  reg_rdata = {2'b00, load_now, band_now, error, cal_done, busy, lol, lock};
            SEQ:     reg_rdata = {12'd0, state};
            default: reg_rdata = 16'd0;
        endcase
    end

endmodule
