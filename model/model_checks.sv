`timescale 1ns/1fs
// Assertions on the logic's outputs as the analog side sees them. Any failure
// stops the run with its time and values.
module model_checks (
    input  logic       fclk,
    input  logic       dco_en,
    input  logic [6:0] band_t,
    input  logic [1:0] band_m,
    input  logic [6:0] fine,
    input  logic       lock,
    input  logic       tdc_saturated,
    input  logic       started
);

    import model_pkg::*;

    // LOCK never rises on a saturated code. The code the logic used on the
    // edge where LOCK rises is the last complete TDC sample.
    always @(posedge lock)
        if (tdc_saturated)
            fail("lock_on_saturated", "LOCK rose on the edge after a saturated TDC code");

    // After the first lock of a start the band moves only while LOCK is high
    bit  locked_once = 1'b0;
    real fclk_rise_ns = -1.0;
    real band_change_ns;

    always @(posedge lock)
        locked_once = 1'b1;

    always @(negedge started)
        locked_once = 1'b0;

    always @(band_t or band_m) begin
        band_change_ns = $realtime;
        if (started && locked_once && !lock)
            fail("band_after_lock", $sformatf("band bits %b %b changed with LOCK low after the first lock",
                                              band_m, band_t));
        if (dco_en && started) begin
            #0.0001;
            if (band_change_ns != fclk_rise_ns)
                fail("band_on_fclk", $sformatf("band changed at %0.4f ns, last fclk edge at %0.4f ns",
                                               band_change_ns, fclk_rise_ns));
        end
    end

    // Band and fine reach the DCO on one fclk edge. Both are compared just
    // after each fclk edge, once every register of that edge has moved.
    logic [6:0] band_t_before;
    logic [1:0] band_m_before;
    logic [6:0] fine_before;

    always @(posedge fclk) begin
        fclk_rise_ns = $realtime;
        #0.0005;
        if (dco_en && divider_armed && {band_m, band_t} != {band_m_before, band_t_before} && fine == fine_before)
            fail("band_with_fine", $sformatf("band moved on the fclk edge at %0.4f ns in the closed loop, fine %0d did not",
                                             fclk_rise_ns, fine));
        band_t_before = band_t;
        band_m_before = band_m;
        fine_before = fine;
    end

endmodule
