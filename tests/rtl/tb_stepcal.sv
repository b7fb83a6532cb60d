`timescale 1ns/1fs
// STEP_CAL: the learned steps and the band switches that learn them
module tb_stepcal;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    function automatic real mid_hz(input int band);
        return 1.0e9 / (plant.period_fast + plant.unit_delay * real'(31 - band));
    endfunction

    function automatic real kf_hz(input int band);
        return plant.kf_at_1g2 * mid_hz(band) / 1.2e9;
    endfunction

    // fine word that puts a band on the target, and the step from band b to b + 1
    function automatic real word_at(input int band, input real target);
        return 64.0 + (target - mid_hz(band)) / kf_hz(band);
    endfunction

    function automatic real true_step(input int band, input real target);
        return word_at(band, target) - word_at(band + 1, target);
    endfunction

    // saturated codes while in STEP_CAL
    int saturated_codes = 0;

    always @(posedge ref_clk) begin
        #1;
        if (state() == STEP_CAL && dut.saturated)
            saturated_codes++;
    end

    // a learned step in 1/16 LSB against the truth, in Hz; both tables hold it
    task automatic check_step(input int band, input real target, input string what);
        real learned;
        real error_hz;
        int  entry;
        learned = real'(band < dut.loop_calibration.found ? dut.loop_calibration.learned_down
                                                           : dut.loop_calibration.learned_up) / 16.0;
        entry = band - int'(dut.loop_calibration.found) + 8;
        error_hz = (learned - true_step(band, target)) * kf_hz(band);
        $display("    %s step %0d to %0d: %0.2f LSB, true %0.2f LSB, %+0.2f MHz", what, band, band + 1, learned,
                 true_step(band, target), error_hz / 1.0e6);
        check(error_hz * error_hz <= 0.5e6 ** 2, $sformatf("%s step %0d to %0d off by %0.2f MHz", what, band,
                                                           band + 1, error_hz / 1.0e6));
        check(real'(dut.loop_calibration.up_steps[entry]) / 16.0 == learned
              && real'(dut.loop_calibration.down_steps[entry]) / 16.0 == learned, "step not in both tables");
    endtask

    real corner_fast [3] = '{0.640, 0.76, 0.52};
    real corner_unit [3] = '{0.0365, 0.042, 0.029};

    initial begin
        int taken;
        int found;
        real target;

        reset_pulse();
        show_states = 1'b0;
        plant.load_min[1] = 0.3e9;
        plant.load_max[0] = 2.5e9;

        begin_case("stepcal: steps to both neighbours within 0.5 MHz, each switch with its jump on one fclk edge");
        for (int corner = 0; corner < 3; corner++) begin
            plant.period_fast = corner_fast[corner];
            plant.unit_delay = corner_unit[corner];
            for (int n = 16; n <= 24; n += 4) begin
                write_register(CTRL, 16'h0000);
                write_register(NDIV, 16'(n));
                start_and_wait(16'h0001, 1, taken);
                wait_state(STEP_CAL, 3000, taken);
                found = dut.band_now;
                target = 50.0e6 * n;
                saturated_codes = 0;
                skew_faults = 0;
                bank_changes = 0;
                taken = 0;
                while (state() == STEP_CAL && taken < 2000) begin
                    @(posedge ref_clk);
                    #1;
                    taken++;
                end
                $display("  plant %0d, N = %0d, band %0d: STEP_CAL %0d cycles, %0d saturated codes, counted %0.2f and %0.2f LSB",
                         corner, n, found, taken, saturated_codes, real'(dut.counted_down) / 16.0,
                         real'(dut.counted_up) / 16.0);
                check(state() == LOCK_WAIT && dut.band_now == found, $sformatf("state %0d, band %0d", state(),
                                                                                dut.band_now));
                check_step(found - 1, target, "down");
                check_step(found, target, "up");
                check(skew_faults == 0 && bank_changes == 3, $sformatf("%0d band switches, %0d apart from their jump",
                                                                        bank_changes, skew_faults));
            end
        end
        plant.period_fast = 0.640;
        plant.unit_delay = 0.0365;
        end_case();

        begin_case("stepcal: the tables filled outward by the ratio of the two learned steps");
        begin
            real ratio;
            real want;
            ratio = real'(dut.loop_calibration.learned_up) / real'(dut.loop_calibration.learned_down);
            repeat (400) @(posedge ref_clk);
            check(dut.loop_calibration.filled, "tables not filled");
            for (int k = 9; k < 16; k++) begin
                want = real'(dut.loop_calibration.up_steps[k - 1]) * ratio;
                check((real'(dut.loop_calibration.up_steps[k]) - want) ** 2 <= 1.0,
                      $sformatf("entry %0d: %0d, want %0.1f", k, dut.loop_calibration.up_steps[k], want));
            end
            for (int k = 6; k >= 0; k--) begin
                want = real'(dut.loop_calibration.up_steps[k + 1]) / ratio;
                check((real'(dut.loop_calibration.up_steps[k]) - want) ** 2 <= 1.0,
                      $sformatf("entry %0d: %0d, want %0.1f", k, dut.loop_calibration.up_steps[k], want));
            end
            for (int k = 0; k < 16; k++)
                check(dut.loop_calibration.up_steps[k] == dut.loop_calibration.down_steps[k],
                      $sformatf("the two tables differ at entry %0d", k));
        end
        end_case();

        begin_case("stepcal: found band 31 learns the step down only");
        plant.period_fast = 1.0 / 1.180;
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'd24);
        start_and_wait(16'h0001, 3000, taken);
        check(lock && dut.band_now == 5'd31 && dut.cal_done, $sformatf("LOCK %b, band %0d", lock, dut.band_now));
        check_step(30, 1.2e9, "down");
        check(dut.loop_calibration.down_learned && !dut.loop_calibration.up_learned, "a step up learned");
        end_case();

        begin_case("stepcal: found band 0 learns the step up only");
        plant.period_fast = 0.640;
        plant.unit_delay = (1.0 / 0.82 - 0.640) / 31.0;
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'd16);
        start_and_wait(16'h0001, 3000, taken);
        check(lock && dut.band_now == 5'd0 && dut.cal_done, $sformatf("LOCK %b, band %0d", lock, dut.band_now));
        check_step(0, 0.8e9, "up");
        check(dut.loop_calibration.up_learned && !dut.loop_calibration.down_learned, "a step down learned");
        plant.unit_delay = 0.0365;
        end_case();

        finish_bench("tb_stepcal");
    end

endmodule
