`timescale 1ns/1fs
// GAIN_CAL: Kp from the harmonic mean of the two legs, and error 8
module tb_gaincal;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    localparam real T_REF = 20.0e-9;

    function automatic real mid_hz(input int band);
        return 1.0e9 / (plant.period_fast + plant.unit_delay * real'(31 - band));
    endfunction

    function automatic real kf_hz(input int band);
        return plant.kf_at_1g2 * mid_hz(band) / 1.2e9;
    endfunction

    // Kp in 2^-9 LSB that gives a = 0.085 with the plant's own D and fine step
    function automatic real kp_design(input int n);
        return 0.085 * 50.0e6 * n * plant.step_ns * 1.0e-9 / (kf_hz(dut.band_now) * T_REF) * 512.0;
    endfunction

    // From the enable write through GAIN_CAL, with a frequency offset (in fine
    // LSBs) switched on as GAIN_CAL starts. The state that follows GAIN_CAL
    // is kept, and GAIN is read once its arithmetic, which runs on into
    // REACQUIRE, is done.
    int next_state;

    task automatic calibrate(input int n, input real offset_lsb, output int taken);
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'(n));
        plant.drift = 0.0;
        start_and_wait(16'h0001, 1, taken);
        wait_state(GAIN_CAL, 2000, taken);
        plant.drift = offset_lsb * kf_hz(dut.band_now) / (50.0e6 * n);
        taken = 0;
        while (state() == GAIN_CAL && taken < 1000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        next_state = state();
        plant.drift = 0.0;
        for (int k = 0; k < 100 && (dut.loop_calibration.math != 0 || dut.loop_calibration.math_wait); k++)
            @(posedge ref_clk);
        #1;
    endtask

    real steps [3] = '{0.024, 0.028, 0.036};
    int  n_list [2] = '{16, 24};

    initial begin
        int taken;
        real want;
        real kp_clean;
        logic [15:0] gain;

        reset_pulse();
        show_states = 1'b0;
        plant.load_min[1] = 0.3e9;
        plant.load_max[0] = 2.5e9;

        begin_case("gaincal: Kp within 6 % of a = 0.085 at D = 24, 28 and 36 ps, Ki = Kp/40, in the GAIN register");
        foreach (steps[d]) begin
            foreach (n_list[m]) begin
                plant.step_ns = steps[d];
                calibrate(n_list[m], 0.0, taken);
                read_register(GAIN, gain);
                want = kp_design(n_list[m]);
                $display("  D = %0.0f ps, N = %0d: n+ %0d, n- %0d, Kp %0d (design %0.1f), Ki %0d, %0d cycles",
                         steps[d] * 1000.0, n_list[m], dut.loop_calibration.n_plus, dut.loop_calibration.n_minus,
                         gain[7:0], want, gain[15:8], taken);
                check(next_state == REACQUIRE && error == 4'd0, $sformatf("state %0d error %0d", state(), error));
                check((real'(gain[7:0]) - want) ** 2 <= (0.06 * want) ** 2, $sformatf("Kp %0d, design %0.1f",
                                                                                   gain[7:0], want));
                check((real'(gain[15:8]) - 1.6 * real'(gain[7:0])) ** 2 <= 1.6 ** 2,
                      $sformatf("Ki %0d against Kp %0d", gain[15:8], gain[7:0]));
                check(taken <= 3 * 75, $sformatf("GAIN_CAL took %0d cycles", taken));
            end
        end
        plant.step_ns = 0.028;
        end_case();

        begin_case("gaincal: a residual error of 0.3 k splits the legs, and the harmonic mean cancels it");
        calibrate(24, 0.0, taken);
        read_register(GAIN, gain);
        kp_clean = real'(gain[7:0]);
        foreach (n_list[m]) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                calibrate(n_list[m], sign * 0.15, taken);
                read_register(GAIN, gain);
                want = kp_design(n_list[m]);
                $display("  N = %0d, e = %+0.2f LSB: n+ %0d, n- %0d, Kp %0d (design %0.1f)", n_list[m], sign * 0.15,
                         dut.loop_calibration.n_plus, dut.loop_calibration.n_minus, gain[7:0], want);
                check(next_state == REACQUIRE && (real'(gain[7:0]) - want) ** 2 <= (0.06 * want) ** 2,
                      $sformatf("Kp %0d, design %0.1f", gain[7:0], want));
                check(sign * (int'(dut.loop_calibration.n_minus) - int'(dut.loop_calibration.n_plus))
                      > int'(dut.loop_calibration.n_plus) / 3, "the legs did not split");
            end
        end
        end_case();

        begin_case("gaincal: a residual error beyond k stalls a leg, error 8 within 256 cycles of it");
        for (int sign = -1; sign <= 1; sign += 2) begin
            calibrate(24, sign * 0.6, taken);
            $display("  e = %+0.1f LSB: error %0d after %0d cycles", sign * 0.6, error, taken);
            check(next_state == HALT && error == 4'd8 && taken <= 3 * 256 + 2, $sformatf("state %0d error %0d", state(),
                                                                                   error));
        end
        end_case();

        finish_bench("tb_gaincal");
    end

endmodule
