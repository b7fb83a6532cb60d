`timescale 1ns/1fs
// Band tracking through a drift ramp, relock, and error 5 after a loss of lock
module tb_track;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd20;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    localparam real TARGET = 1.0e9;

    function automatic real mid_hz(input int band);
        return 1.0e9 / (plant.period_fast + plant.unit_delay * real'(31 - band));
    endfunction

    function automatic real kf_hz(input int band);
        return plant.kf_at_1g2 * mid_hz(band) / 1.2e9;
    endfunction

    // the fine word that puts a band on a frequency before the drift, and the
    // step from band b to b + 1 there
    function automatic real word_at(input int band, input real f);
        return 64.0 + (f - mid_hz(band)) / kf_hz(band);
    endfunction

    function automatic real true_step(input int band);
        real f;
        f = TARGET / (1.0 + plant.drift);
        return word_at(band, f) - word_at(band + 1, f);
    endfunction

    // saturated codes and band switches while locked
    int saturated_locked = 0;
    int lol_events = 0;
    bit lol_before = 1'b0;

    always @(posedge ref_clk) begin
        #1;
        if (state() == LOCKED && dut.saturated)
            saturated_locked++;
        if (lol && !lol_before)
            lol_events++;
        lol_before = lol;
    end

    // the step of the last move in LSB, its lower band, and its error in Hz
    // against the truth at the present drift
    function automatic real move_step();
        int entry;
        entry = dut.loop_calibration.move_index;
        return real'(dut.loop_calibration.moving_up ? dut.loop_calibration.up_steps[entry]
                                                    : dut.loop_calibration.down_steps[entry]) / 16.0;
    endfunction

    function automatic int move_band();
        return int'(dut.loop_calibration.found) - 8 + int'(dut.loop_calibration.move_index);
    endfunction

    // a table entry holds the step at the drift of the cold start
    function automatic real step_error();
        real f;
        f = TARGET;
        return (move_step() - (word_at(move_band(), f) - word_at(move_band() + 1, f))) * kf_hz(move_band());
    endfunction

    // ramp the drift at a rate (a fraction a us) to a value and hold it for a
    // number of cycles, checking the step of each move and each step entry
    // right after tracking refines it
    int  refined_checks = 0;
    int  refined_faults = 0;
    real first_use_worst = 0.0;

    task automatic ramp(input real to, input real per_us, input int hold);
        real step_per_cycle;
        int  phase_before;
        int  held;
        step_per_cycle = per_us * 0.02 * (to > plant.drift ? 1.0 : -1.0);
        phase_before = dut.loop_calibration.phase;
        held = 0;
        while (held < hold) begin
            @(posedge ref_clk);
            if ((to - plant.drift) * step_per_cycle > 0.0)
                plant.drift = plant.drift + step_per_cycle;
            else
                held++;
            #1;
            if (phase_before == 14 && dut.loop_calibration.phase == 12) begin
                real error_hz;
                error_hz = step_error();
                refined_checks++;
                $display("    %0.1f us: step %0d to %0d refined to %0.2f LSB, %+0.2f MHz from the truth",
                         $realtime / 1000.0, move_band(), move_band() + 1, move_step(), error_hz / 1.0e6);
                if (error_hz * error_hz > 0.5e6 ** 2)
                    refined_faults++;
            end
            if (phase_before == 10 && dut.loop_calibration.phase == 11) begin
                real error_hz;
                error_hz = (real'(dut.loop_calibration.step_use) / 16.0 - true_step(move_band())) * kf_hz(move_band());
                $display("    %0.1f us: band %0d to %0d at drift %0.2f %%, step %0.2f LSB, %+0.2f MHz from the truth",
                         $realtime / 1000.0, dut.band_now, dut.loop_calibration.moving_up ? dut.band_now + 1
                         : dut.band_now - 1, plant.drift * 100.0, real'(dut.loop_calibration.step_use) / 16.0,
                         error_hz / 1.0e6);
                first_use_worst = (error_hz * error_hz > first_use_worst * first_use_worst) ? error_hz : first_use_worst;
            end
            phase_before = dut.loop_calibration.phase;
        end
    endtask

    initial begin
        int taken;
        int found;
        int moves_before;
        logic [15:0] gain_before;
        logic [15:0] value;
        bit visited [14];

        reset_pulse();
        show_states = 1'b0;

        begin_case("track: cold start with tracking enabled");
        start_and_wait(16'h0005, 3000, taken);
        found = dut.band_now;
        check(lock && dut.tracking, $sformatf("LOCK %b, tracking %b", lock, dut.tracking));
        end_case();

        begin_case("track: a drift of -10 % at twice the specified ramp moves the band up twice, steps within 0.5 MHz");
        clear_log();
        saturated_locked = 0;
        lol_events = 0;
        skew_faults = 0;
        bank_changes = 0;
        ramp(-0.10, 4.0e-4, 300);
        $display("  band %0d to %0d, %0d saturated codes, %0d losses of lock", found, dut.band_now, saturated_locked,
                 lol_events);
        check(int'(dut.band_now) == found + 2 && band_moves == 2, $sformatf("band %0d after %0d moves", dut.band_now,
                                                                             band_moves));
        check(lock && lol_events == 0 && band_moves_unlocked == 0, "lock lost, or a band move with LOCK low");
        check(saturated_locked <= 2 * band_moves, $sformatf("%0d saturated codes in lock", saturated_locked));
        check(skew_faults == 0 && bank_changes == 2, $sformatf("%0d switches apart from their jump", skew_faults));
        check(refined_checks == 2 && refined_faults == 0, $sformatf("%0d of %0d refined steps off by over 0.5 MHz",
                                                                    refined_faults, refined_checks));
        check(first_use_worst * first_use_worst <= 0.5e6 ** 2, $sformatf("a step used %0.2f MHz off",
                                                                          first_use_worst / 1.0e6));
        end_case();

        begin_case("track: the drift back to +5 % moves the band down to the found band");
        clear_log();
        refined_checks = 0;
        saturated_locked = 0;
        first_use_worst = 0.0;
        ramp(0.05, 4.0e-4, 300);
        $display("  band %0d, %0d saturated codes", dut.band_now, saturated_locked);
        check(int'(dut.band_now) == found && band_moves == 2 && lock && lol_events == 0,
              $sformatf("band %0d after %0d moves, LOCK %b", dut.band_now, band_moves, lock));
        check(saturated_locked <= 2 * band_moves && refined_faults == 0, $sformatf("%0d saturated codes, %0d bad steps",
                                                                                  saturated_locked, refined_faults));
        check(first_use_worst * first_use_worst <= 0.5e6 ** 2, $sformatf("a step used %0.2f MHz off",
                                                                          first_use_worst / 1.0e6));
        ramp(0.0, 4.0e-4, 300);
        end_case();

        begin_case("track: no band move with the track bit clear");
        write_register(CTRL, 16'h0001);
        repeat (2) @(posedge ref_clk);
        clear_log();
        check(!dut.tracking, "tracking with the track bit clear");
        ramp(-0.07, 4.0e-4, 1);
        check(band_moves == 0, $sformatf("%0d band moves", band_moves));
        write_register(CTRL, 16'h0005);
        ramp(0.0, 4.0e-4, 300);
        found = dut.band_now;
        end_case();

        begin_case("track: a loss of lock relocks at the same band through LOAD_SELECT and FINE_FLL");
        write_register(CTRL, 16'h000D);
        check(lock && !lol && state() == LOCKED, "not locked before the case");
        read_register(GAIN, gain_before);
        clear_log();
        // the load in use stops counting at this frequency
        plant.load_max[load_sel] = 0.9e9;
        taken = 0;
        while (!lol && taken < 1000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        check(lol && !lock, "no loss of lock");
        while (!lock && taken < 3000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        read_register(GAIN, value);
        foreach (visited[k])
            visited[k] = entered[k] >= 0;
        $display("  relocked %0.2f us after the load stopped, load %0d", taken * 0.02, load_sel);
        check(lock && lol && error == 4'd0, $sformatf("LOCK %b, LOL %b, error %0d", lock, lol, error));
        check(visited[LOAD_SELECT] && visited[FINE_FLL] && visited[ALIGN] && visited[ACQUIRE] && visited[LOCK_WAIT]
              && !visited[BAND_SEARCH] && !visited[GAIN_CAL] && !visited[REACQUIRE] && !visited[STEP_CAL],
              "relock states");
        check(band_moves == 0 && int'(dut.band_now) == found, $sformatf("%0d band moves", band_moves));
        check(value == gain_before, $sformatf("GAIN %h, was %h", value, gain_before));
        check(load_sel == 1'b0, "the other load was not taken");
        write_register(CTRL, 16'h000D);
        end_case();

        begin_case("track: a relock that cannot lock gives error 5 100 us after the loss of lock");
        plant.load_max[0] = 1.4e9;
        @(posedge ref_clk);
        force q = 16'h0000;
        force late = 1'b1;
        taken = 0;
        while (!lol && taken < 100) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        check(lol, "no loss of lock");
        taken = 0;
        while (error == 4'd0 && taken < 6000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        $display("  error %0d %0d cycles after the loss of lock, state %0d", error, taken, state());
        check(error == 4'd5 && taken >= 4998 && taken <= 5002 && band_moves_unlocked == 0,
              $sformatf("error %0d after %0d cycles", error, taken));
        release q;
        release late;
        end_case();

        finish_bench("tb_track");
    end

endmodule
