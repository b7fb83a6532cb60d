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

    // the frequency the loop locks to, 50 MHz N
    real target = 1.0e9;

    function automatic real mid_hz(input int band);
        return 1.0e9 / (plant.period_fast + plant.unit_delay * real'(31 - band));
    endfunction

    function automatic real kf_hz(input int band);
        return plant.kf_at_1g2 * mid_hz(band) / 1.2e9;
    endfunction

    // the fine word that puts a band on a frequency before the drift, on the
    // plant's fine bank, whose step varies along the code
    function automatic real word_at(input int band, input real f);
        return plant.fine_code(plant.fine_position(64.0) + (f - mid_hz(band)) / kf_hz(band));
    endfunction

    // the drift that puts a band's word at a fine code
    function automatic real drift_at(input int band, input real word);
        return target / (mid_hz(band) + (plant.fine_position(word) - plant.fine_position(64.0)) * kf_hz(band)) - 1.0;
    endfunction

    // saturated codes and losses of lock while locked, and the worst count of
    // saturated codes from the start of one move to the start of the next
    int saturated_locked = 0;
    int saturated_move = 0;
    int saturated_worst = 0;
    int lol_events = 0;
    bit lol_before = 1'b0;

    always @(posedge ref_clk) begin
        #1;
        if (state() == LOCKED && dut.saturated) begin
            saturated_locked++;
            saturated_move++;
            saturated_worst = saturated_move > saturated_worst ? saturated_move : saturated_worst;
        end
        if (lol && !lol_before)
            lol_events++;
        lol_before = lol;
    end

    // Each move is logged as its hop starts (the step used) and as it ends
    // (the step refined), both against the truth at the drift of the moment
    localparam int TRACK_WATCH = 8;
    localparam int TRACK_HOP = 9;
    localparam int TRACK_SETTLE = 10;

    int  moves_logged = 0;
    int  refined_faults = 0;
    real used_worst = 0.0;
    real refined_worst = 0.0;
    int  move_lower;
    real move_used;
    int  spoil = 0;
    int  last_phase = 0;
    int  hops_kept = 0;
    bit  push_out = 1'b0;

    function automatic real step_now(input int lower);
        real f;
        f = target / (1.0 + plant.drift);
        return word_at(lower, f) - word_at(lower + 1, f);
    endfunction

    always @(posedge ref_clk) begin
        int phase_now;
        real error_hz;
        real refined;
        #2;
        phase_now = int'(dut.loop_calibration.phase);
        if (phase_now == TRACK_HOP && last_phase == TRACK_WATCH) begin
            // a step spoilt by 5 LSB, before the hop's first pulse uses it
            if (spoil != 0)
                dut.loop_calibration.hop_word = dut.loop_calibration.hop_word
                    + 14'(dut.loop_calibration.hop_word < 0 ? -320 * spoil : 320 * spoil);
            saturated_move = 0;
            move_lower = dut.loop_calibration.moving_up ? int'(dut.band_now) : int'(dut.band_now) - 1;
            move_used = real'(dut.loop_calibration.hop_word) / 64.0;
            move_used = move_used < 0.0 ? -move_used : move_used;
            error_hz = (move_used - step_now(move_lower)) * kf_hz(move_lower);
            used_worst = error_hz * error_hz > used_worst * used_worst ? error_hz : used_worst;
            $display("    %0.1f us: band %0d to %0d at drift %0.2f %%, step %0.2f LSB, %+0.2f MHz from the truth",
                     $realtime / 1000.0, dut.band_now, dut.loop_calibration.moving_up ? dut.band_now + 1
                     : dut.band_now - 1, plant.drift * 100.0, move_used, error_hz / 1.0e6);
        end
        // a jump corrected out of the fine range after the first pulse, once
        if (push_out && int'(dut.loop_calibration.hop) == 2 && dut.loop_calibration.hop_stages == 3'd1) begin
            dut.loop_calibration.hop_word = dut.loop_calibration.moving_up ? -14'sd8191 : 14'sd8191;
            push_out = 1'b0;
        end
        if (phase_now == TRACK_SETTLE && last_phase == TRACK_HOP && !dut.loop_calibration.hop_moved) begin
            hops_kept++;
            $display("    %0.1f us: hop ended outside the fine range, band %0d kept", $realtime / 1000.0, dut.band_now);
        end else if (phase_now == TRACK_SETTLE && last_phase == TRACK_HOP) begin
            refined = real'(dut.loop_calibration.moving_up ? dut.loop_calibration.lower_up
                                                            : dut.loop_calibration.upper_down) / 64.0;
            error_hz = (refined - step_now(move_lower)) * kf_hz(move_lower);
            refined_worst = error_hz * error_hz > refined_worst * refined_worst ? error_hz : refined_worst;
            moves_logged++;
            if (error_hz * error_hz > 0.5e6 ** 2)
                refined_faults++;
            $display("    %0.1f us: step %0d to %0d refined to %0.2f LSB, %+0.2f MHz from the truth", $realtime / 1000.0,
                     move_lower, move_lower + 1, refined, error_hz / 1.0e6);
        end
        last_phase = phase_now;
    end

    // ramp the drift at a rate (a fraction a us) to a value and hold it for a
    // number of cycles
    task automatic ramp(input real to, input real per_us, input int hold);
        real step_per_cycle;
        int  held;
        step_per_cycle = per_us * 0.02 * (to > plant.drift ? 1.0 : -1.0);
        held = 0;
        while (held < hold) begin
            @(posedge ref_clk);
            if ((to - plant.drift) * step_per_cycle > 0.0)
                plant.drift = plant.drift + step_per_cycle;
            else
                held++;
        end
        #3;
    endtask

    task automatic clear_moves();
        clear_log();
        saturated_locked = 0;
        saturated_worst = 0;
        lol_events = 0;
        skew_faults = 0;
        bank_changes = 0;
        moves_logged = 0;
        hops_kept = 0;
        refined_faults = 0;
        used_worst = 0.0;
        refined_worst = 0.0;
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

        begin_case("track: a drift of -10 % at twice the specified ramp moves the band up twice, refined steps within 0.5 MHz");
        clear_moves();
        ramp(-0.10, 4.0e-4, 300);
        $display("  band %0d to %0d, %0d saturated codes, at most %0d in one move, %0d losses of lock", found,
                 dut.band_now, saturated_locked, saturated_worst, lol_events);
        check(int'(dut.band_now) == found + 2 && band_moves == 2, $sformatf("band %0d after %0d moves", dut.band_now,
                                                                             band_moves));
        check(lock && lol_events == 0 && band_moves_unlocked == 0, "lock lost, or a band move with LOCK low");
        check(saturated_worst <= 2, $sformatf("%0d saturated codes in one move", saturated_worst));
        check(skew_faults == 0 && bank_changes >= 2, $sformatf("%0d bank changes apart from their jump", skew_faults));
        check(moves_logged == 2 && refined_faults == 0, $sformatf("%0d of %0d refined steps off by over 0.5 MHz",
                                                                  refined_faults, moves_logged));
        end_case();

        begin_case("track: the drift back to +5 % moves the band down to the found band");
        clear_moves();
        ramp(0.05, 4.0e-4, 300);
        $display("  band %0d, %0d saturated codes, at most %0d in one move", dut.band_now, saturated_locked,
                 saturated_worst);
        check(int'(dut.band_now) == found && band_moves == 2 && lock && lol_events == 0,
              $sformatf("band %0d after %0d moves, LOCK %b", dut.band_now, band_moves, lock));
        check(saturated_worst <= 2 && refined_faults == 0 && moves_logged == 2,
              $sformatf("%0d saturated codes in one move, %0d bad steps", saturated_worst, refined_faults));
        end_case();

        // Every step about to be used is set 5 LSB off, either way, as a first
        // use in a direction can be on a DCO whose fine step changes along
        // the code
        begin_case("track: steps 5 LSB off, up and down: at most 2 saturated codes a move, refined within 0.5 MHz");
        clear_moves();
        for (int sign = -1; sign <= 1; sign += 2) begin
            spoil = sign;
            ramp(-0.10, 4.0e-4, 300);
            spoil = -sign;
            ramp(0.05, 4.0e-4, 300);
        end
        spoil = 0;
        $display("  %0d moves, %0d saturated codes, at most %0d in one move, worst step used %+0.2f MHz, refined %+0.2f MHz",
                 moves_logged, saturated_locked, saturated_worst, used_worst / 1.0e6, refined_worst / 1.0e6);
        check(moves_logged == 8 && band_moves == 8 && lock && lol_events == 0 && int'(dut.band_now) == found,
              $sformatf("%0d moves, band %0d, LOCK %b", moves_logged, dut.band_now, lock));
        check(saturated_worst <= 2 && refined_faults == 0, $sformatf("%0d saturated codes in one move, %0d bad steps",
                                                                    saturated_worst, refined_faults));
        ramp(0.0, 4.0e-4, 300);
        end_case();

        // The hop's first pulse is made to read a jump out of the fine range
        begin_case("track: a jump corrected out of the fine range keeps the band, and the next move waits for mid fine");
        clear_moves();
        push_out = 1'b1;
        ramp(drift_at(found, 114.0), 4.0e-4, 400);
        $display("  drift %0.2f %%, fine %0d, band %0d, %0d hops kept, blocked %b", plant.drift * 100.0, fine,
                 dut.band_now, hops_kept, dut.loop_calibration.blocked);
        check(!push_out && hops_kept == 1 && band_moves == 0 && dut.loop_calibration.blocked && fine >= 7'd112,
              $sformatf("%0d hops kept, %0d band moves, fine %0d", hops_kept, band_moves, fine));
        check(lock && lol_events == 0 && saturated_worst <= 2, $sformatf("LOCK %b, %0d losses of lock, %0d saturated codes",
                                                                         lock, lol_events, saturated_worst));
        ramp(0.0, 4.0e-4, 50);
        check(!dut.loop_calibration.blocked, "still blocked at mid fine");
        ramp(drift_at(found, 114.0), 4.0e-4, 400);
        check(int'(dut.band_now) == found + 1 && moves_logged == 1 && hops_kept == 1 && refined_faults == 0,
              $sformatf("band %0d after %0d moves", dut.band_now, moves_logged));
        ramp(0.05, 4.0e-4, 300);
        ramp(0.0, 4.0e-4, 300);
        check(int'(dut.band_now) == found && lock && lol_events == 0 && band_moves_unlocked == 0,
              $sformatf("band %0d, LOCK %b", dut.band_now, lock));
        end_case();

        begin_case("track: no band move with the track bit clear");
        write_register(CTRL, 16'h0001);
        repeat (2) @(posedge ref_clk);
        clear_log();
        check(!dut.tracking, "tracking with the track bit clear");
        ramp(-0.07, 4.0e-4, 1);
        check(band_moves == 0, $sformatf("%0d band moves", band_moves));
        end_case();

        // The track bit set again with the fine word already past 112, as the
        // drift turns at twice the specified rate: the hop cannot follow the
        // turn, so it moves the band on the jump it has
        begin_case("track: a move as the drift turns, at most 2 saturated codes and no loss of lock");
        clear_moves();
        write_register(CTRL, 16'h0005);
        ramp(0.0, 4.0e-4, 300);
        $display("  %0d moves, %0d saturated codes, at most %0d in one move, step refined %+0.2f MHz", moves_logged,
                 saturated_locked, saturated_worst, refined_worst / 1.0e6);
        check(moves_logged == 1 && lock && lol_events == 0 && saturated_worst <= 2,
              $sformatf("%0d moves, LOCK %b, %0d losses of lock, %0d saturated codes in one move", moves_logged, lock,
                        lol_events, saturated_worst));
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

        // The fine step at ff (2.2 MHz a mean LSB at 1.2 GHz, D = 24 ps) on
        // the bent bank. The first move in each direction uses a step learned
        // near mid fine, while the bank's step at the switch is 1.2 or 0.8
        // times the mean. The ramp is half as fast as above, because at ff's
        // gains a ramp of 4e-4 a us lost lock away from any move.
        begin_case("track: ff's fine step and D at N = 24, moves at fine 16 and 112, at most 2 saturated codes a move");
        write_register(CTRL, 16'h0008);
        write_register(NDIV, 16'd24);
        plant.drift = 0.0;
        plant.load_min = '{0.45e9, 0.60e9};
        plant.load_max = '{1.40e9, 1.60e9};
        plant.kf_at_1g2 = 2.2e6;
        plant.step_ns = 0.024;
        plant.fine_low = 1.2;
        plant.fine_high = 0.8;
        target = 1.2e9;
        start_and_wait(16'h0005, 3000, taken);
        found = dut.band_now;
        check(lock && error == 4'd0, $sformatf("LOCK %b, error %0d at band %0d", lock, error, found));
        clear_moves();
        ramp(0.10, 2.0e-4, 300);
        moves_before = moves_logged;
        ramp(-0.06, 2.0e-4, 300);
        ramp(0.0, 2.0e-4, 300);
        $display("  %0d moves down then %0d, %0d saturated codes, at most %0d in one move, worst step used %+0.2f MHz, refined %+0.2f MHz",
                 moves_before, moves_logged - moves_before, saturated_locked, saturated_worst, used_worst / 1.0e6,
                 refined_worst / 1.0e6);
        check(moves_before >= 1 && moves_logged >= moves_before + 1 && int'(dut.band_now) == found,
              $sformatf("%0d moves down, %0d in all, band %0d", moves_before, moves_logged, dut.band_now));
        check(lock && lol_events == 0 && band_moves_unlocked == 0 && saturated_worst <= 2,
              $sformatf("LOCK %b, %0d losses of lock, %0d saturated codes in one move", lock, lol_events, saturated_worst));
        check(skew_faults == 0, $sformatf("%0d bank changes apart from their jump", skew_faults));
        end_case();

        finish_bench("tb_track");
    end

endmodule
