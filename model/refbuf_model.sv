`timescale 1ns/1fs
// Reference buffer: the pad edge reaches the TDC's stop input and the logic's
// clock root after the measured delay, with the reference's own white jitter
module refbuf_model (
    input  logic pad,
    output logic ref_clk
);

    import model_pkg::*;

    real delay_ns;

    initial ref_clk = 1'b0;

    always @(posedge pad) begin
        delay_ns = at_temp("refbuf_delay_s") * 1.0e9;
        if (noise_on)
            delay_ns = delay_ns + value("noise.ref_jitter_s") * 1.0e9 * gauss(STREAM_REFERENCE);
        ref_clk <= #(delay_ns) 1'b1;
    end

    always @(negedge pad)
        ref_clk <= #(at_temp("refbuf_delay_s") * 1.0e9) 1'b0;

endmodule
