// Development loop: the real logic with stand-ins for the blocks not yet on transistors
`timescale 1ps/1fs

module dev_top #(
    parameter logic [15:0] CTRL_RESET = 16'h0003,
    parameter logic [15:0] NDIV_RESET = 16'd24,
    parameter logic [15:0] BAND_RESET = 16'd16,
    parameter logic [15:0] GAIN_RESET = 16'h8D0B,
    parameter logic [15:0] FINE_RESET = 16'h4000,
    parameter logic [15:0] LOAD_RESET = 16'h0001,
    parameter bit STANDIN_DCO = 1,
    parameter bit STANDIN_DIV = 1,
    parameter bit STANDIN_TDC = 1,
    parameter real F_BAND0_HZ = 0.60e9,
    parameter real KF_HZ = 1.5e6,
    parameter real STEP_PS = 28.0
) (
    input  wire [21:0] din,
    output wire [8:0]  mon,
    output wire [28:0] dout,
    output wire [1:0]  probe
);
    wire ref_clk = din[0];
    wire rst_n = din[1];
    wire dco_clk, standin_div_clk, standin_fclk, standin_late;
    wire [15:0] standin_q;

    wire clock = STANDIN_DCO ? dco_clk : din[2];
    wire fclk = STANDIN_DIV ? standin_fclk : din[3];
    wire div_clk = STANDIN_DIV ? standin_div_clk : din[4];
    wire late = STANDIN_TDC ? standin_late : din[5];
    wire [15:0] q = STANDIN_TDC ? standin_q : din[21:6];

    pll_cosim #(
        .CTRL_RESET(CTRL_RESET), .NDIV_RESET(NDIV_RESET), .BAND_RESET(BAND_RESET),
        .GAIN_RESET(GAIN_RESET), .FINE_RESET(FINE_RESET), .LOAD_RESET(LOAD_RESET)
    ) logic_model (
        .din({rst_n, q, late, fclk, ref_clk}),
        .mon(mon),
        .dout(dout)
    );

    standin_dco #(.F_BAND0_HZ(F_BAND0_HZ), .KF_HZ(KF_HZ)) dco (
        .en(dout[26]), .band_t(dout[6:0]), .band_m(dout[8:7]), .fine(dout[15:9]), .dith(dout[18:16]),
        .clk(dco_clk)
    );

    standin_div divider (
        .clk(clock), .p(dout[22:20]), .s(dout[24:23]), .rst(dout[25]),
        .div_clk(standin_div_clk), .fclk(standin_fclk)
    );

    standin_tdc #(.STEP_PS(STEP_PS)) tdc (
        .stop(ref_clk), .start(div_clk), .q(standin_q), .late(standin_late)
    );

    assign probe = {fclk, div_clk};
endmodule
