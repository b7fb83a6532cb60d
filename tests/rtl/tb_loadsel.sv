`timescale 1ns/1fs
// Load select: the test bands, the divider check, the rule, the tie and error 4
module tb_loadsel;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    function automatic real mid_ghz(input int band);
        return 1.0 / (plant.period_fast + plant.unit_delay * real'(31 - band));
    endfunction

    function automatic int nearest_band(input real ghz);
        int best;
        best = 0;
        for (int b = 1; b < 32; b++)
            if ((mid_ghz(b) - ghz) ** 2 < (mid_ghz(best) - ghz) ** 2)
                best = b;
        return best;
    endfunction

    // divider checks seen in LOAD_SELECT: count, load and the modulus
    int  checks_done;
    int  counts [$];
    bit  modulus_wrong;

    always @(posedge ref_clk) begin
        #1;
        if (state() == LOAD_SELECT && dut.check_done)
            counts.push_back(int'(dut.check_count));
        if (state() == LOAD_SELECT && dut.calibration.phase == 8 && (p != dut.ndiv[4:2] || s != 2'd3))
            modulus_wrong = 1'b1;
    end

    // from the enable write to FINE_FLL or HALT; returns the cycles in LOAD_SELECT
    task automatic select(input int n, output int taken);
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'(n));
        counts.delete();
        modulus_wrong = 1'b0;
        start_and_wait(16'h0001, 1, taken);
        wait_state(LOAD_SELECT, 600, taken);
        taken = 0;
        while (state() == LOAD_SELECT && taken < 2000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
    endtask

    task automatic windows(input real hi_min, input real hi_max, input real lo_min, input real lo_max);
        plant.load_min[0] = hi_min;
        plant.load_max[0] = hi_max;
        plant.load_min[1] = lo_min;
        plant.load_max[1] = lo_max;
    endtask

    real corner_fast [3] = '{0.640, 0.76, 0.52};
    real corner_unit [3] = '{0.0365, 0.042, 0.029};
    real test_ghz [3] = '{0.65, 1.0, 1.45};

    initial begin
        int taken;
        int want;
        int modulus;

        reset_pulse();
        show_states = 1'b0;

        begin_case("loadsel: the bands nearest 0.65, 1.0 and 1.45 GHz, within a band");
        windows(0.3e9, 2.5e9, 0.3e9, 2.5e9);
        for (int corner = 0; corner < 3; corner++) begin
            plant.period_fast = corner_fast[corner];
            plant.unit_delay = corner_unit[corner];
            select(20, taken);
            for (int j = 0; j < 3; j++) begin
                want = nearest_band(test_ghz[j]);
                check(int'(dut.calibration.test_band[j]) >= want - 1 && int'(dut.calibration.test_band[j]) <= want + 1,
                      $sformatf("plant %0d, %0.2f GHz: band %0d (%0.3f GHz), nearest %0d (%0.3f GHz)", corner,
                                test_ghz[j], dut.calibration.test_band[j], mid_ghz(dut.calibration.test_band[j]),
                                want, mid_ghz(want)));
            end
        end
        plant.period_fast = 0.640;
        plant.unit_delay = 0.0365;
        end_case();

        begin_case("loadsel: a right divider counts 2N' +- 1 fclk periods in 16 of its own, at N' = 4P + 3");
        for (int n = 16; n <= 24; n += 4) begin
            select(n, taken);
            modulus = 4 * (n / 4) + 3;
            check(counts.size() == 6 && !modulus_wrong, $sformatf("N = %0d: %0d checks, modulus wrong %b", n,
                                                                   counts.size(), modulus_wrong));
            foreach (counts[k])
                check(counts[k] >= 2 * modulus - 1 && counts[k] <= 2 * modulus + 1,
                      $sformatf("N = %0d: check %0d counted %0d, want %0d", n, k, counts[k], 2 * modulus));
            check(state() == FINE_FLL && load_sel == 1'b0, "both loads pass: R_hi");
            $display("  N = %0d: LOAD_SELECT %0d cycles", n, taken);
            check(taken <= 250, $sformatf("LOAD_SELECT took %0d cycles", taken));
        end
        end_case();

        begin_case("loadsel: R_lo alone passes all three bands");
        windows(0.45e9, 1.40e9, 0.60e9, 1.60e9);
        select(24, taken);
        foreach (counts[k])
            $display("  check %0d counted %0d", k, counts[k]);
        check(state() == FINE_FLL && load_sel == 1'b1 && error == 4'd0,
              $sformatf("state %0d, load %b, error %0d", state(), load_sel, error));
        end_case();

        begin_case("loadsel: R_hi alone passes all three bands");
        windows(0.45e9, 1.60e9, 0.70e9, 1.60e9);
        select(24, taken);
        check(state() == FINE_FLL && load_sel == 1'b0 && error == 4'd0,
              $sformatf("state %0d, load %b, error %0d", state(), load_sel, error));
        end_case();

        begin_case("loadsel: both loads pass, the tie goes to R_hi");
        windows(0.45e9, 1.60e9, 0.60e9, 1.60e9);
        select(24, taken);
        check(state() == FINE_FLL && load_sel == 1'b0 && error == 4'd0,
              $sformatf("state %0d, load %b, error %0d", state(), load_sel, error));
        end_case();

        begin_case("loadsel: each load fails one band, error 4");
        windows(0.45e9, 1.40e9, 0.70e9, 1.60e9);
        select(24, taken);
        check(state() == HALT && error == 4'd4 && !dco_en, $sformatf("state %0d, error %0d", state(), error));
        end_case();

        begin_case("loadsel: a divider that gives no edge fails both loads in bounded time, error 4");
        windows(0.45e9, 1.60e9, 0.60e9, 1.60e9);
        plant.divider_dead = 1'b1;
        select(24, taken);
        $display("  LOAD_SELECT %0d cycles", taken);
        check(state() == HALT && error == 4'd4 && taken < 6 * 130, $sformatf("state %0d, error %0d after %0d cycles",
                                                                               state(), error, taken));
        plant.divider_dead = 1'b0;
        end_case();

        finish_bench("tb_loadsel");
    end

endmodule
