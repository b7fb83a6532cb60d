`timescale 1ns/1fs
// Band search, the counts it keeps, and errors 2 and 3
module tb_search;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    // the plant at mid fine, in GHz, and as a count over 128 reference cycles
    function automatic real mid_ghz(input int band);
        return 1.0 / (plant.period_fast + plant.unit_delay * real'(31 - band));
    endfunction

    function automatic real mid_count(input int band);
        return mid_ghz(band) * 320.0;
    endfunction

    // fine codes seen at a band since the start, by the DCO word outputs
    bit seen_top_fine;
    bit seen_bottom_fine;

    always @(posedge fclk) begin
        if ({band_m, band_t} == 9'h000 && fine == 7'd127)
            seen_top_fine = 1'b1;
        if ({band_m, band_t} == 9'h1FF && fine == 7'd0)
            seen_bottom_fine = 1'b1;
    end

    // run the search alone, from the enable write to LOAD_SELECT or HALT
    task automatic search(input int n, output int taken);
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'(n));
        seen_top_fine = 1'b0;
        seen_bottom_fine = 1'b0;
        start_and_wait(16'h0001, 1, taken);
        wait_state(BAND_SEARCH, 200, taken);
        taken = 0;
        while (state() != LOAD_SELECT && state() != HALT && taken < 1000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
    endtask

    real corner_fast [3] = '{0.640, 0.76, 0.52};
    real corner_unit [3] = '{0.0365, 0.042, 0.029};

    initial begin
        int taken;
        int found;
        int neighbour;
        int best;
        real target;
        real miss;
        real best_miss;

        reset_pulse();
        show_states = 1'b0;

        begin_case("search: the band nearest the target, in 5 probes, with a neighbour's long count");
        for (int corner = 0; corner < 3; corner++) begin
            plant.period_fast = corner_fast[corner];
            plant.unit_delay = corner_unit[corner];
            for (int n = 16; n <= 24; n++) begin
                search(n, taken);
                found = dut.calibration.found;
                target = 0.05 * n;
                best = 0;
                for (int b = 1; b < 32; b++)
                    if ((mid_ghz(b) - target) ** 2 < (mid_ghz(best) - target) ** 2)
                        best = b;
                miss = mid_ghz(found) - target;
                best_miss = mid_ghz(best) - target;
                check(state() == LOAD_SELECT && error == 4'd0, $sformatf("N = %0d: state %0d error %0d", n,
                                                                          state(), error));
                // one count either way (12.5 MHz in a 32-cycle window) can pick the
                // other band of the pair
                check((miss < 0 ? -miss : miss) <= (best_miss < 0 ? -best_miss : best_miss) + 0.0125,
                      $sformatf("plant %0d, N = %0d: band %0d (%0.4f GHz), nearest %0d (%0.4f GHz)", corner, n,
                                found, mid_ghz(found), best, mid_ghz(best)));
                check(taken <= 5 * 7 + 3 * 32 + 2 * 64 + 8, $sformatf("N = %0d: search took %0d cycles", n, taken));
                // the neighbour kept comes from a 64-cycle probe, 6.25 MHz a count
                neighbour = dut.calibration.neighbour_band;
                check(neighbour == found - 1 || neighbour == found + 1,
                      $sformatf("N = %0d: band %0d kept for band %0d", n, neighbour, found));
                check((real'(dut.calibration.neighbour_count) - mid_count(neighbour)) ** 2 <= 2.0 ** 2,
                      $sformatf("N = %0d: band %0d kept as %0d, true %0.1f", n, neighbour,
                                dut.calibration.neighbour_count, mid_count(neighbour)));
            end
        end
        end_case();

        // band 31 spans 1.180 GHz at mid fine to 1.279 GHz at fine 127
        begin_case("search: a target above band 31 at mid fine but inside at fine 127 is found, no error 2");
        plant.period_fast = 1.0 / 1.180;
        plant.unit_delay = 0.0365;
        search(24, taken);
        $display("  band %0d, error %0d after %0d cycles", dut.calibration.found, error, taken);
        check(state() == LOAD_SELECT && error == 4'd0 && dut.calibration.found == 31 && seen_top_fine,
              $sformatf("state %0d, error %0d, band %0d, far fine counted %b", state(), error,
                        dut.calibration.found, seen_top_fine));
        end_case();

        // band 31 spans 1.090 GHz at mid fine to 1.18 GHz at fine 127
        begin_case("search: a target above band 31 at fine 127 gives error 2, after the far fine");
        plant.period_fast = 1.0 / 1.090;
        search(24, taken);
        $display("  error %0d after %0d cycles", error, taken);
        check(state() == HALT && error == 4'd2 && seen_top_fine && !dco_en,
              $sformatf("state %0d, error %0d, far fine counted %b", state(), error, seen_top_fine));
        end_case();

        // band 0 spans 0.82 GHz at mid fine to 0.75 GHz at fine 0
        begin_case("search: a target below band 0 at mid fine but inside at fine 0 is found, no error 3");
        plant.period_fast = 0.640;
        plant.unit_delay = (1.0 / 0.82 - 0.640) / 31.0;
        search(16, taken);
        $display("  band %0d, error %0d after %0d cycles", dut.calibration.found, error, taken);
        check(state() == LOAD_SELECT && error == 4'd0 && dut.calibration.found == 0 && seen_bottom_fine,
              $sformatf("state %0d, error %0d, band %0d, far fine counted %b", state(), error,
                        dut.calibration.found, seen_bottom_fine));
        end_case();

        // band 0 spans 0.90 GHz at mid fine to 0.823 GHz at fine 0
        begin_case("search: a target below band 0 at fine 0 gives error 3, after the far fine");
        plant.unit_delay = (1.0 / 0.90 - 0.640) / 31.0;
        search(16, taken);
        $display("  error %0d after %0d cycles", error, taken);
        check(state() == HALT && error == 4'd3 && seen_bottom_fine && !dco_en,
              $sformatf("state %0d, error %0d, far fine counted %b", state(), error, seen_bottom_fine));
        end_case();

        begin_case("search: HALT holds until the loop is disabled, and a restart clears the error");
        repeat (20) @(posedge ref_clk);
        check(state() == HALT && error == 4'd3 && !dut.busy, "HALT left");
        plant.unit_delay = 0.0365;
        search(16, taken);
        check(state() == LOAD_SELECT && error == 4'd0, $sformatf("after the restart: state %0d, error %0d", state(),
                                                                  error));
        end_case();

        finish_bench("tb_search");
    end

endmodule
