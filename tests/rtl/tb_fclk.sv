`timescale 1ns/1fs
// fclk domain: word crossing, dither and frequency count
module tb_fclk;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "ctrl_harness.svh"

    real fclk_mhz [3] = '{100.0, 150.0, 360.0};
    int  fractions [9] = '{0, 1, 37, 63, 64, 128, 200, 254, 255};

    // Sum the dither in quarter LSBs (d0 and d1 one each, d2 two) over a number of fclk
    // cycles, checking that it only takes the two levels of the fraction's pair and that
    // one unit toggles at a time.
    task automatic measure_dither(input logic [7:0] fraction, input int periods, output int quarters, output int faults);
        logic [2:0] lower;
        logic [2:0] upper;
        logic [2:0] last;
        lower = {fraction[7], 1'b0, fraction[6]};
        upper = {fraction[7], fraction[6], 1'b1};
        quarters = 0;
        faults = 0;
        last = lower;
        repeat (periods) begin
            @(posedge fclk);
            #0.05;
            if (dith !== lower && dith !== upper)
                faults++;
            if (int'(dith[0] ^ last[0]) + int'(dith[1] ^ last[1]) + int'(dith[2] ^ last[2]) > 1)
                faults++;
            quarters += int'(dith[0]) + int'(dith[1]) + 2 * int'(dith[2]);
            last = dith;
        end
    endtask

    initial begin
        int pulses;
        int faults;
        int start_count;
        int window;

        @(posedge ref_clk);
        #1;
        reset_pulse();

        foreach (fclk_mhz[m]) begin
            fclk_period = 1000.0 / fclk_mhz[m];
            wait_cycles(4);

            begin_case($sformatf("fclk %0.0f MHz: integer word crosses within four fclk periods", fclk_mhz[m]));
            write_register(FINE, 16'h1100);
            wait_cycles(3);
            @(posedge ref_clk);
            #0.5;
            reg_addr = FINE;
            reg_wdata = 16'h5A00;
            reg_we = 1'b1;
            @(posedge ref_clk);
            #0.5;
            reg_we = 1'b0;
            // the preset reaches the word on the next edge; four fclk periods later it is out
            @(posedge ref_clk);
            repeat (4) @(posedge fclk);
            #0.05;
            check(fine == 7'h5A, $sformatf("fine %0d, want 90", fine));
            end_case();

            begin_case($sformatf("fclk %0.0f MHz: dither mean equals the fraction, one quarter unit toggling",
                                 fclk_mhz[m]));
            foreach (fractions[f]) begin
                write_register(FINE, 16'h4000 | 16'(fractions[f]));
                wait_cycles(3);
                measure_dither(fractions[f], 2560, pulses, faults);
                check(faults == 0, $sformatf("fraction %0d: %0d levels outside the pair or double toggles",
                                             fractions[f], faults));
                check(pulses >= fractions[f] * 40 - 1 && pulses <= fractions[f] * 40 + 1,
                      $sformatf("fraction %0d: %0d quarter LSBs in 2560 periods, want %0d", fractions[f], pulses,
                                fractions[f] * 40));
                check(fine == 7'd64, "integer word moved");
            end
            end_case();

            begin_case($sformatf("fclk %0.0f MHz: frequency count over 64 reference cycles", fclk_mhz[m]));
            for (int k = 0; k < 5; k++) begin
                start_count = dut.fcount;
                wait_cycles(64);
                window = int'(10'(dut.fcount - 10'(start_count)));
                check(window >= int'(fclk_mhz[m] * 1.28) - 1 && window <= int'(fclk_mhz[m] * 1.28) + 1,
                      $sformatf("%0d fclk periods in 64 cycles, want %0.0f", window, fclk_mhz[m] * 1.28));
            end
            end_case();
        end

        finish_bench("tb_fclk");
    end

endmodule
