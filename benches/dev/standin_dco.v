// Development stand-in: DCO as a code-controlled clock
`timescale 1ps/1fs

module standin_dco #(
    parameter real F_BAND0_HZ = 0.60e9,  // band 0 at fine 0
    parameter real F_BAND_STEP = 0.03,   // relative step a band
    parameter real KF_HZ = 1.5e6         // one fine LSB
) (
    input wire en,
    input wire [6:0] band_t,
    input wire [1:0] band_m,
    input wire [6:0] fine,
    input wire [2:0] dith,
    output reg clk
);
    integer units;
    real freq, half;

    initial clk = 1'b0;

    always begin
        units = band_t[0] + band_t[1] + band_t[2] + band_t[3] + band_t[4] + band_t[5] + band_t[6]
                + 8 * band_m[0] + 16 * band_m[1];
        freq = F_BAND0_HZ * (1.0 + F_BAND_STEP) ** (31 - units)
               + KF_HZ * (fine + dith[0] + dith[1] + dith[2]);
        half = 0.5e12 / freq;
        if (en) begin
            #(half) clk = ~clk;
        end else begin
            clk = 1'b0;
            #(1000.0);
        end
    end
endmodule
