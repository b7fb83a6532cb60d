`timescale 1ns/1fs
// STEP_CAL: the learned steps, and the TDC through each band switch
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

    // Saturated codes from STEP_CAL to LOCK, counted apart for each band
    // switch: a switch runs from the start of its hop, or from the plain
    // switch back to the found band that ends STEP_CAL, to the start of the
    // next one
    localparam int STEP_FINISH = 7;

    int switches = 0;
    int switches_counted = 0;
    int saturated_worst = 0;
    int saturated_now = 0;
    int hop_before = 0;
    int phase_before = 0;

    always @(posedge ref_clk) begin
        #1;
        if (state() == STEP_CAL || (state() == LOCK_WAIT && switches > 0)) begin
            if ((int'(dut.loop_calibration.hop) == 1 && hop_before == 0)
                || (int'(dut.loop_calibration.phase) == STEP_FINISH && phase_before != STEP_FINISH
                    && dut.loop_calibration.band_write)) begin
                switches++;
                saturated_now = 0;
            end
            if (dut.saturated && switches > 0) begin
                saturated_now++;
                saturated_worst = saturated_now > saturated_worst ? saturated_now : saturated_worst;
            end
        end
        hop_before = int'(dut.loop_calibration.hop);
        phase_before = int'(dut.loop_calibration.phase);
    end

    // a learned step in 1/64 LSB against the truth, in Hz
    real worst_step_hz = 0.0;

    task automatic check_step(input int band, input real target, input string what);
        real learned;
        real error_hz;
        learned = real'(band < dut.loop_calibration.found ? dut.loop_calibration.step_lower
                                                           : dut.loop_calibration.step_upper) / 64.0;
        error_hz = (learned - true_step(band, target)) * kf_hz(band);
        worst_step_hz = error_hz * error_hz > worst_step_hz * worst_step_hz ? error_hz : worst_step_hz;
        $display("    %s step %0d to %0d: %0.2f LSB, true %0.2f LSB, %+0.3f MHz", what, band, band + 1, learned,
                 true_step(band, target), error_hz / 1.0e6);
        check(error_hz * error_hz <= 0.5e6 ** 2, $sformatf("%s step %0d to %0d off by %0.2f MHz", what, band,
                                                           band + 1, error_hz / 1.0e6));
    endtask

    // A cold start up to the end of STEP_CAL. The counted step can be set to
    // the true step plus an error in fine LSBs as STEP_CAL starts.
    int start_cycles = 0;

    task automatic step_cal(input int n, input bit forced, input real counted_error, output int found,
                            output int taken);
        real counted;
        real truth;
        int  lock_taken;
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'(n));
        start_and_wait(16'h0001, 1, taken);
        wait_state(STEP_CAL, 3000, taken);
        found = dut.band_now;
        counted = real'(dut.calibration.counted_step) / 64.0;
        truth = dut.calibration.counted_below ? true_step(found - 1, 50.0e6 * n) : true_step(found, 50.0e6 * n);
        if (forced)
            dut.calibration.counted_step = 12'(int'(64.0 * (truth + counted_error) + 0.5));
        switches = 0;
        saturated_worst = 0;
        skew_faults = 0;
        bank_changes = 0;
        band_moves = 0;
        taken = 0;
        while (state() == STEP_CAL && taken < 2000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        wait_state(LOCKED, 200, lock_taken);
        start_cycles = cycle;
        switches_counted = switches;
        switches = 0;
        $display("  N = %0d, band %0d at fine %0d: STEP_CAL %0d cycles, counted %0.2f LSB %s, used %0.2f, true %0.2f, %0d switches, at most %0d saturated codes in one, lock %0.2f us",
                 n, found, fine, taken, counted, dut.calibration.counted_below ? "down" : "up",
                 real'(dut.calibration.counted_step) / 64.0, truth, switches_counted, saturated_worst,
                 start_cycles * 0.02);
        check(state() == LOCKED && dut.band_now == found && error == 4'd0,
              $sformatf("state %0d, band %0d, error %0d", state(), dut.band_now, error));
        check(saturated_worst <= 2, $sformatf("%0d saturated codes in one switch", saturated_worst));
        check(skew_faults == 0 && (bank_changes > 0) == (switches_counted > 0),
              $sformatf("%0d band changes in %0d switches, %0d apart from their jump", bank_changes, switches_counted,
                        skew_faults));
    endtask

    // the plant's end band set to put the target at a fine word: band 31 by
    // its own speed, band 0 by the unit delay
    task automatic place_target(input int band, input real target, input real word);
        real band_hz;
        band_hz = target / (1.0 + plant.kf_at_1g2 / 1.2e9 * (word - 64.0));
        if (band == 31)
            plant.period_fast = 1.0e9 / band_hz;
        else
            plant.unit_delay = (1.0e9 / band_hz - plant.period_fast) / 31.0;
    endtask

    // neither neighbour visited: every step is the counted one
    task automatic check_unvisited();
        check(!dut.loop_calibration.lower_learned && !dut.loop_calibration.upper_learned
              && dut.loop_calibration.step_lower == dut.calibration.counted_step
              && dut.loop_calibration.step_upper == dut.calibration.counted_step
              && dut.loop_calibration.ratio == 12'd1024, "a step learned, or not the counted one");
    endtask

    real corner_fast [3] = '{0.640, 0.76, 0.52};
    real corner_unit [3] = '{0.0365, 0.042, 0.029};
    real corner_step [2] = '{0.024, 0.039};
    real corner_kf [2] = '{1.33e6, 1.97e6};

    real top_words [2] = '{111.0, 120.0};
    real bottom_words [2] = '{16.0, 7.0};

    initial begin
        int taken;
        int found;
        int skipped;
        bit lower_learned;
        bit upper_learned;

        reset_pulse();
        show_states = 1'b0;
        plant.load_min[1] = 0.3e9;
        plant.load_max[0] = 2.5e9;

        begin_case("stepcal: steps to both neighbours within 0.5 MHz at three plant corners, at most 2 saturated codes a switch");
        for (int corner = 0; corner < 3; corner++) begin
            plant.period_fast = corner_fast[corner];
            plant.unit_delay = corner_unit[corner];
            for (int n = 16; n <= 24; n += 4) begin
                $display("  plant %0d:", corner);
                step_cal(n, 1'b0, 0.0, found, taken);
                check(switches_counted == 3 && band_moves == 3, $sformatf("%0d switches, %0d band moves",
                                                                           switches_counted, band_moves));
                check_step(found - 1, 50.0e6 * n, "down");
                check_step(found, 50.0e6 * n, "up");
            end
        end
        plant.period_fast = 0.640;
        plant.unit_delay = 0.0365;
        end_case();

        begin_case("stepcal: D of 24 and 39 ps, Kf of 1.33 and 1.97 MHz, N = 16 and 24, the counted step 5 and 6 LSB off");
        foreach (corner_step[d]) begin
            foreach (corner_kf[k]) begin
                plant.step_ns = corner_step[d];
                plant.kf_at_1g2 = corner_kf[k];
                for (int n = 16; n <= 24; n += 8) begin
                    for (int miss = -6; miss <= 6; miss++) begin
                        if (miss * miss != 25 && miss * miss != 36)
                            continue;
                        $display("  D = %0.0f ps, Kf %0.2f MHz at 1.2 GHz, counted step %+0d LSB off:",
                                 corner_step[d] * 1000.0, corner_kf[k] / 1.0e6, miss);
                        step_cal(n, 1'b1, real'(miss), found, taken);
                        check_step(found - 1, 50.0e6 * n, "down");
                        check_step(found, 50.0e6 * n, "up");
                    end
                end
            end
        end
        $display("  worst learned step %+0.3f MHz", worst_step_hz / 1.0e6);
        plant.step_ns = 0.028;
        plant.kf_at_1g2 = 1.6e6;
        end_case();

        begin_case("stepcal: found band 31 learns the step down only");
        plant.period_fast = 1.0 / 1.180;
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'd24);
        start_and_wait(16'h0001, 3000, taken);
        check(lock && dut.band_now == 5'd31 && dut.cal_done, $sformatf("LOCK %b, band %0d", lock, dut.band_now));
        check_step(30, 1.2e9, "down");
        check(dut.loop_calibration.step_upper == dut.loop_calibration.step_lower
              && dut.loop_calibration.ratio == 12'd1024, "the step up is not the step down");
        end_case();

        begin_case("stepcal: found band 0 learns the step up only");
        plant.period_fast = 0.640;
        plant.unit_delay = (1.0 / 0.82 - 0.640) / 31.0;
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'd16);
        start_and_wait(16'h0001, 3000, taken);
        check(lock && dut.band_now == 5'd0 && dut.cal_done, $sformatf("LOCK %b, band %0d", lock, dut.band_now));
        check_step(0, 0.8e9, "up");
        check(dut.loop_calibration.step_upper == dut.loop_calibration.step_lower
              && dut.loop_calibration.ratio == 12'd1024, "the step down is not the step up");
        plant.unit_delay = 0.0365;
        end_case();

        // The neighbour's jumped word lies outside the fine range, so STEP_CAL
        // enters no band, as in the model's top-edge set at 125 C. At band 0
        // the counted step is coarse (a count is 13 LSB there), and a jumped
        // word it puts inside the range is found outside by the hop.
        begin_case("stepcal: target at fine 111 and 120 of band 31, N = 24: no neighbour visited, lock without error");
        foreach (top_words[k]) begin
            place_target(31, 1.2e9, top_words[k]);
            step_cal(24, 1'b0, 0.0, found, taken);
            check(found == 31 && switches_counted == 0 && band_moves == 0 && start_cycles < 2000,
                  $sformatf("band %0d, %0d switches, %0d band moves", found, switches_counted, band_moves));
            check_unvisited();
        end
        end_case();

        begin_case("stepcal: target at fine 16 and 7 of band 0, N = 16: no neighbour entered, lock without error");
        plant.period_fast = 0.640;
        plant.kf_at_1g2 = 0.7e6;
        foreach (bottom_words[k]) begin
            place_target(0, 0.8e9, bottom_words[k]);
            step_cal(16, 1'b0, 0.0, found, taken);
            check(found == 0 && switches_counted <= 1 && band_moves == 0 && start_cycles < 2000,
                  $sformatf("band %0d, %0d switches, %0d band moves", found, switches_counted, band_moves));
            check_unvisited();
        end
        end_case();

        // A counted step 6 LSB short puts the jumped word inside the range,
        // the hop's first pulse finds it outside, and the band stays
        begin_case("stepcal: the counted step 6 LSB short at band 31 and band 0: the hop ends with the band kept");
        place_target(0, 0.8e9, 21.0);
        step_cal(16, 1'b1, -6.0, found, taken);
        check(found == 0 && switches_counted == 1 && band_moves == 0 && start_cycles < 2000,
              $sformatf("band %0d, %0d switches, %0d band moves", found, switches_counted, band_moves));
        check_unvisited();
        plant.unit_delay = 0.0365;
        plant.kf_at_1g2 = 1.6e6;
        place_target(31, 1.2e9, 100.0);
        step_cal(24, 1'b1, -6.0, found, taken);
        check(found == 31 && switches_counted == 1 && band_moves == 0 && start_cycles < 2000,
              $sformatf("band %0d, %0d switches, %0d band moves", found, switches_counted, band_moves));
        check_unvisited();
        plant.period_fast = 0.640;
        end_case();

        // Bands 55 LSB apart: the found band's word is often far enough from
        // mid fine that one neighbour is out of reach. The one in reach is
        // learned, from the found band or from the counted one.
        begin_case("stepcal: bands 55 LSB apart, N = 16 to 24: the neighbour in reach learned within 0.5 MHz");
        plant.kf_at_1g2 = 0.9e6;
        skipped = 0;
        for (int n = 16; n <= 24; n += 2) begin
            step_cal(n, 1'b0, 0.0, found, taken);
            lower_learned = dut.loop_calibration.lower_learned;
            upper_learned = dut.loop_calibration.upper_learned;
            check(lower_learned || upper_learned, "no step learned");
            if (lower_learned)
                check_step(found - 1, 50.0e6 * n, "down");
            if (upper_learned)
                check_step(found, 50.0e6 * n, "up");
            if (!lower_learned || !upper_learned) begin
                skipped++;
                check(dut.loop_calibration.step_lower == dut.loop_calibration.step_upper
                      && dut.loop_calibration.ratio == 12'd1024, "the unlearned step is not the learned one");
            end
        end
        $display("  %0d of 5 starts with a neighbour out of reach", skipped);
        check(skipped > 0, "no start with a neighbour out of reach");
        plant.kf_at_1g2 = 1.6e6;
        end_case();

        finish_bench("tb_stepcal");
    end

endmodule
