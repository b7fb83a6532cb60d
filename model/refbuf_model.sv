`timescale 1ns/1fs
// Reference buffer: the pad edge reaches the TDC's stop input and the logic's
// clock root after the measured delay, with the reference's own white jitter
module refbuf_model (
    input  logic pad,
    output logic ref_clk
);

    import model_pkg::*;

    real delay_ns;
    real delay_end [2];
    real jitter_sigma_ns;
    bit  ends_filled = 1'b0;

    initial ref_clk = 1'b0;

    function automatic real delay_now();
        if (!ends_filled) begin
            for (int side = 0; side < 2; side++)
                delay_end[side] = value("refbuf_delay_s", side) * 1.0e9;
            jitter_sigma_ns = noise_on ? value("noise.ref_jitter_s") * 1.0e9 : 0.0;
            ends_filled = 1'b1;
        end
        return interpolate(delay_end[0], delay_end[1]);
    endfunction

    always @(posedge pad) begin
        delay_ns = delay_now();
        if (noise_on)
            delay_ns = delay_ns + jitter_sigma_ns * gauss(STREAM_REFERENCE);
        ref_clk <= #(delay_ns) 1'b1;
    end

    always @(negedge pad)
        ref_clk <= #(delay_now()) 1'b0;

endmodule
