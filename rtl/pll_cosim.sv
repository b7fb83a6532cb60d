// ADPLL logic inside ngspice's d_cosim (Icarus, simulation="ivlng").
//
// d_cosim takes each port's bits from the top bit down, ports in the order
// below, so the instance lists:
//   inputs   [div_clk rst_n q15 .. q0 late fclk ref_clk]
//   outputs  [err3 .. err0 c4 .. c0 lol lock dco_en div_rst s1 s0 p2 p1 p0 load_sel
//             dith2 dith1 dith0 fine6 .. fine0 band_m1 band_m0 band_t6 .. band_t0]
//
//   din[0]        ref_clk          dout[6:0]    band_t
//   din[1]        fclk             dout[8:7]    band_m
//   din[2]        late             dout[15:9]   fine
//   din[18:3]     q[15:0]          dout[18:16]  dith
//   din[19]       rst_n            dout[19]     load_sel
//   din[20]       div_clk          dout[22:20]  p
//   monitors                       dout[24:23]  s
//   mon[4:0]      code c, signed   dout[25]     div_rst
//   mon[8:5]      error            dout[26]     dco_en
//                                  dout[27]     lock
//                                  dout[28]     lol
//
// The shim in ivlng handles no port wider than 32 bits, so the monitors have a
// port of their own. mon[4:0] is the code the filter took on the last falling
// edge of ref_clk, shown from the next rising edge. sim_args names the
// compiled file with its .vvp extension.

`timescale 1ps/1ps

module pll_cosim #(
    parameter logic [15:0] CTRL_RESET = 16'h0003,
    parameter logic [15:0] NDIV_RESET = 16'd24,
    parameter logic [15:0] BAND_RESET = 16'd16,
    parameter logic [15:0] GAIN_RESET = 16'h4E31,
    parameter logic [15:0] FINE_RESET = 16'h4000,
    parameter logic [15:0] LOAD_RESET = 16'h0000
) (
    input  wire [20:0] din,
    output wire [8:0]  mon,
    output wire [28:0] dout
);

    // The shim sets the inputs before any process runs, so a reset held low
    // from time 0 makes no edge. A 1 ps pulse resets every register to its
    // preset value before the first reference edge.
    reg power_on_n = 1'b1;

    initial begin
        #1 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    wire [15:0] reg_rdata;
    wire [4:0]  code_used;
    wire [3:0]  error;

    pll_ctrl #(
        .CTRL_RESET (CTRL_RESET),
        .NDIV_RESET (NDIV_RESET),
        .BAND_RESET (BAND_RESET),
        .GAIN_RESET (GAIN_RESET),
        .FINE_RESET (FINE_RESET),
        .LOAD_RESET (LOAD_RESET)
    ) logic_top (
        .ref_clk   (din[0]),
        .fclk      (din[1]),
        .div_clk   (din[20]),
        .rst_n     (din[19] & power_on_n),
        .q         (din[18:3]),
        .late      (din[2]),
        .band_t    (dout[6:0]),
        .band_m    (dout[8:7]),
        .fine      (dout[15:9]),
        .dith      (dout[18:16]),
        .load_sel  (dout[19]),
        .p         (dout[22:20]),
        .s         (dout[24:23]),
        .div_rst   (dout[25]),
        .dco_en    (dout[26]),
        .lock      (dout[27]),
        .lol       (dout[28]),
        .reg_addr  (4'd0),
        .reg_wdata (16'd0),
        .reg_we    (1'b0),
        .reg_rdata (reg_rdata),
        .code_used (code_used),
        .error     (error)
    );

    assign mon = {error, code_used};

endmodule
