`timescale 1ns/1fs
// Loss of lock in the middle of a tracking pulse: the pulsed band must be back
// at the DCO before LOCK falls, and stay there until the loop has relocked
module tb_hop_lol;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd20;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    // states of pll_loopcal's tracking and hop
    localparam int TRACK_WATCH = 8;
    localparam int HOP_PULSE = 3;

    function automatic logic [8:0] bank(input int band);
        int units;
        units = 31 - band;
        return {2'(units >> 3), 7'((1 << (units % 8)) - 1)};
    endfunction

    // bank changes at the outputs after the first lock, counted apart while
    // LOCK is low
    bit watching = 1'b0;
    int bank_moves_unlocked = 0;

    always @(band_t or band_m) begin
        if (watching && dut.cal_done && lock !== 1'b1) begin
            bank_moves_unlocked++;
            $display("  %0.3f us: bank %b with LOCK low", $realtime / 1000.0, {band_m, band_t});
        end
    end

    // drift the plant by a step each reference cycle until a pulse of the
    // wanted kind is out, or a limit
    task automatic drift_to_pulse(input real to, input bit whole_cycles, input int shift, output bit found);
        int cycles;
        real step_per_cycle;
        found = 1'b0;
        cycles = 0;
        step_per_cycle = 4.0e-4 * 0.02 * (to > plant.drift ? 1.0 : -1.0);
        while (!found && cycles < 20000) begin
            @(posedge ref_clk);
            #2;
            cycles++;
            if ((to - plant.drift) * step_per_cycle > 0.0)
                plant.drift = plant.drift + step_per_cycle;
            found = int'(dut.loop_calibration.hop) == HOP_PULSE && dut.loop_calibration.pulse
                 && !dut.loop_calibration.pulse_short && whole_cycles
                 && int'(dut.loop_calibration.hop_shift) == shift;
        end
    endtask

    // drift back until tracking has watched the word in the middle of the
    // fine range for 100 cycles
    task automatic drift_to_watch(input real to);
        int quiet;
        int cycles;
        real step_per_cycle;
        quiet = 0;
        cycles = 0;
        step_per_cycle = 4.0e-4 * 0.02 * (to > plant.drift ? 1.0 : -1.0);
        while (quiet < 100 && cycles < 20000) begin
            cycles++;
            @(posedge ref_clk);
            #2;
            if ((to - plant.drift) * step_per_cycle > 0.0)
                plant.drift = plant.drift + step_per_cycle;
            quiet = int'(dut.loop_calibration.phase) == TRACK_WATCH && fine > 7'd32 && fine < 7'd96 ? quiet + 1 : 0;
        end
    endtask

    // follow the loss from the edge where LOL rises: the cycles LOCK stays
    // high, and the bank when it falls
    task automatic follow_loss(input logic [8:0] home, output int held);
        held = 0;
        while (lock && held < 50) begin
            @(posedge ref_clk);
            #2;
            held++;
        end
        check(!lock, "LOCK still high 50 cycles after LOL");
        check({band_m, band_t} == home, $sformatf("bank %b when LOCK fell, %b before the hop", {band_m, band_t}, home));
    endtask

    task automatic relock(input int band_home);
        int taken;
        taken = 0;
        while (!lock && taken < 3000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        $display("  relocked %0.2f us after LOCK fell, band %0d", taken * 0.02, dut.band_now);
        check(lock && error == 4'd0, $sformatf("LOCK %b, error %0d", lock, error));
        check(int'(dut.band_now) == band_home, $sformatf("band %0d after relock, %0d before the hop", dut.band_now,
                                                         band_home));
    endtask

    initial begin
        int taken;
        int home;
        int held;
        int lol_edge_pulse;
        bit found;
        logic [8:0] home_bank;

        reset_pulse();
        show_states = 1'b0;

        begin_case("hop_lol: cold start with tracking");
        start_and_wait(16'h0005, 3000, taken);
        check(lock && dut.tracking, $sformatf("LOCK %b, tracking %b", lock, dut.tracking));
        watching = 1'b1;
        end_case();

        // The TDC saturates from the first cycle of the hop's longest pulse,
        // so the fourth saturated code sets LOL in the middle of the pulse
        begin_case("hop_lol: saturated codes during an 8-cycle tracking pulse, LOL before the pulse ends");
        drift_to_pulse(-0.10, 1'b1, 3, found);
        check(found, "no 8-cycle pulse");
        home = dut.band_now;
        home_bank = bank(home);
        check({band_m, band_t} == home_bank, "the pulse started elsewhere");
        force q = 16'h0000;
        force late = 1'b1;
        taken = 0;
        while (!lol && taken < 20) begin
            @(posedge ref_clk);
            #0.5;
            taken++;
        end
        lol_edge_pulse = dut.bank_pulse;
        #1.5;
        $display("  LOL %0d cycles into the pulse, pulse band %0d out %0d", taken, dut.bank_pulse_band,
                 lol_edge_pulse);
        check(lol && lol_edge_pulse == 1 && int'(dut.bank_pulse_band) != home,
              $sformatf("LOL %b, pulse out %0d as LOL rose", lol, lol_edge_pulse));
        release q;
        release late;
        follow_loss(home_bank, held);
        $display("  LOCK fell %0d cycles after LOL", held);
        check(held <= 8, $sformatf("LOCK fell %0d cycles after LOL", held));
        relock(home);
        check(bank_moves_unlocked == 0 && {band_m, band_t} == home_bank,
              $sformatf("%0d bank changes with LOCK low", bank_moves_unlocked));
        write_register(CTRL, 16'h000D);
        end_case();

        // LOL forced on the edge where a one-cycle pulse is out, as if the
        // fourth saturated code had come then
        begin_case("hop_lol: LOL on the edge of a one-cycle tracking pulse");
        drift_to_pulse(0.10, 1'b1, 0, found);
        check(found, "no one-cycle pulse");
        home = dut.band_now;
        home_bank = bank(home);
        check(lock && !lol, $sformatf("LOCK %b, LOL %b before the pulse", lock, lol));
        @(negedge ref_clk);
        force dut.lost = 1'b1;
        @(posedge ref_clk);
        #0.5;
        lol_edge_pulse = dut.bank_pulse;
        release dut.lost;
        #1.5;
        check(lol && lol_edge_pulse == 1, $sformatf("LOL %b, pulse out %0d as LOL rose", lol, lol_edge_pulse));
        follow_loss(home_bank, held);
        $display("  LOCK fell %0d cycles after LOL", held);
        check(held <= 8, $sformatf("LOCK fell %0d cycles after LOL", held));
        relock(home);
        check(bank_moves_unlocked == 0 && {band_m, band_t} == home_bank,
              $sformatf("%0d bank changes with LOCK low", bank_moves_unlocked));
        end_case();

        // Without a pulse out, LOCK falls on the edge that sees the loss
        begin_case("hop_lol: LOL with the band still falls LOCK at once");
        write_register(CTRL, 16'h000D);
        drift_to_watch(0.0);
        check(lock && int'(dut.loop_calibration.phase) == TRACK_WATCH && dut.band_still,
              $sformatf("LOCK %b, tracking phase %0d", lock, dut.loop_calibration.phase));
        home = dut.band_now;
        @(negedge ref_clk);
        force dut.lost = 1'b1;
        @(posedge ref_clk);
        #1;
        release dut.lost;
        check(lol && !lock, $sformatf("LOL %b, LOCK %b on the edge of the loss", lol, lock));
        relock(home);
        end_case();

        finish_bench("tb_hop_lol");
    end

endmodule
