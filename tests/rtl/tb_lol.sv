`timescale 1ns/1fs
// Loss of lock and relock in manual mode, and register writes as LOCK falls
module tb_lol;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0003;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "ctrl_harness.svh"

    int three_in_seven [7] = '{8, 0, 0, -8, 0, 0, 9};
    logic [3:0]  write_address [3] = '{4'd2, 4'd5, 4'd1};
    logic [15:0] write_data [3] = '{16'd5, 16'd1, 16'd20};

    task automatic lock_up();
        int guard = 0;
        while (!lock && guard < 400) begin
            feed(0);
            guard++;
        end
        check(lock == 1'b1, "could not lock");
    endtask

    task automatic feed_sequence(input int codes [], output int lol_at);
        lol_at = 0;
        foreach (codes[k]) begin
            feed(codes[k]);
            if (lol && lol_at == 0)
                lol_at = k + 1;
        end
    endtask

    function automatic logic [8:0] bank(input int band);
        int units;
        units = 31 - band;
        return {2'(units >> 3), 7'((1 << (units % 8)) - 1)};
    endfunction

    initial begin
        int lol_at;
        logic [15:0] value;
        longint integ_before;
        logic [8:0] bank_before;

        @(posedge ref_clk);
        #1;
        reset_pulse();

        begin_case("lol: 4 saturated codes in 8 cycles");
        lock_up();
        write_register(FINE, 16'h1000);
        foreach (three_in_seven[k])
            feed(three_in_seven[k]);
        check(lock && !lol, "LOL on 3 saturated codes");
        integ_before = dut.filter.integ;
        feed(8);
        check(lol && !lock && state() == LOCK_WAIT, $sformatf("LOL %b LOCK %b state %0d", lol, lock, state()));
        check(longint'(dut.filter.integ) == integ_before - 8 * 2 * 78, "manual relock did not keep the integrator");
        end_case();

        begin_case("lol: a BAND write while LOCK is low is refused with error 6");
        bank_before = {band_m, band_t};
        write_register(BAND, 16'd5);
        wait_cycles(2);
        read_register(BAND, value);
        check(value == 16'd16 && {band_m, band_t} == bank_before && error == 4'd6,
              $sformatf("band moved to %0d, error %0d", value, error));
        read_register(STATUS, value);
        check(value[12:8] == 5'd16 && value[1] && !value[0] && value[7:4] == 4'd6, $sformatf("STATUS %h", value));
        end_case();

        begin_case("lol: sticky through relock, cleared by CTRL bit 3");
        lock_up();
        check(lol == 1'b1, "LOL cleared itself on relock");
        write_register(CTRL, 16'h000B);
        wait_cycles(1);
        check(lol == 1'b0 && lock == 1'b1, "clear did not work");
        read_register(CTRL, value);
        check(value == 16'h0003, "clear bit stuck");
        end_case();

        begin_case("lol: BAND, LOAD and NDIV written in the cycle where LOCK falls move nothing");
        foreach (write_address[w]) begin
            lock_up();
            bank_before = {band_m, band_t};
            repeat (3)
                feed(8);
            check(lock && !lol, "lost lock early");
            // the write takes the same edge that sees the fourth saturated code
            {late, q} = tdc_pattern(8);
            reg_addr = write_address[w];
            reg_wdata = write_data[w];
            reg_we = 1'b1;
            @(posedge ref_clk);
            #1;
            reg_we = 1'b0;
            check(!lock && lol, "LOCK did not fall on the fourth saturated code");
            wait_cycles(4);
            check({band_m, band_t} == bank_before && load_sel == 1'b0 && p == 3'd6 && s == 2'd0
                  && error == 4'd6, $sformatf("register %0d: bank %b load %b p %0d s %0d error %0d",
                                              write_address[w], {band_m, band_t}, load_sel, p, s, error));
            write_register(CTRL, 16'h000B);
        end
        lock_up();
        end_case();

        begin_case("lol: 3 saturated codes in any 8 cycles keep LOCK");
        begin
            int codes [];
            codes = new[120];
            foreach (codes[k])
                codes[k] = (k % 3 == 0) ? ((k % 2) ? 8 : -8) : 0;
            feed_sequence(codes, lol_at);
            check(lol_at == 0 && lock, $sformatf("LOL after %0d codes", lol_at));
        end
        end_case();

        begin_case("lol: |c| > 4 for 32 cycles, not 31");
        begin
            int codes [];
            codes = new[31 + 1 + 100 + 32];
            foreach (codes[k])
                codes[k] = k < 31 ? ((k % 2) ? 5 : -5) : (k == 31 ? 0 : (k < 132 ? 4 : -6));
            feed_sequence(codes, lol_at);
            check(lol_at == 31 + 1 + 100 + 32, $sformatf("LOL after %0d codes, want %0d", lol_at, 164));
            check(!lock, "LOCK still high");
        end
        end_case();

        finish_bench("tb_lol");
    end

endmodule
