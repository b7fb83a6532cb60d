`timescale 1ns/1fs
// Loss of lock and relock
module tb_lol;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0003;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h8D0B;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "ctrl_harness.svh"

    int three_in_seven [7] = '{8, 0, 0, -8, 0, 0, 9};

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
        check(longint'(dut.filter.integ) == integ_before - 8 * 141, "manual relock did not keep the integrator");
        end_case();

        begin_case("lol: band frozen while LOCK is low after a lock");
        bank_before = {band_m, band_t};
        write_register(BAND, 16'd5);
        wait_cycles(2);
        read_register(BAND, value);
        check(value == 16'd16 && {band_m, band_t} == bank_before, $sformatf("band moved to %0d", value));
        read_register(STATUS, value);
        check(value[12:8] == 5'd16 && value[1] && !value[0], $sformatf("STATUS %h", value));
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

        begin_case("lol: band moves while LOCK is high");
        write_register(BAND, 16'd17);
        wait_cycles(1);
        check({band_m, band_t} == bank(17), $sformatf("band code %b, want %b", {band_m, band_t}, bank(17)));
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

        begin_case("lol: automatic relock through ALIGN and ACQUIRE without a band move");
        write_register(CTRL, 16'h0000);
        write_register(CTRL, 16'h0009);
        while (state() != ACQUIRE)
            feed(0);
        lock_up();
        bank_before = {band_m, band_t};
        integ_before = dut.filter.integ;
        repeat (3)
            feed(-8);
        check(lock && !lol && state() == LOCKED, "lost lock early");
        integ_before = dut.filter.integ;
        feed(-8);
        check(lol && !lock && state() == ALIGN && div_rst, $sformatf("state %0d div_rst %b", state(), div_rst));
        feed(-8);
        check(state() == ALIGN && !div_rst, "divider not released on the second ALIGN edge");
        feed(-8);
        check(state() == ACQUIRE, "ACQUIRE does not follow ALIGN");
        check(longint'(dut.filter.integ) == integ_before + 8 * 141, "integrator not kept through ALIGN");
        check({band_m, band_t} == bank_before, "band moved");
        lock_up();
        check({band_m, band_t} == bank_before && state() == LOCKED, "band moved during relock");
        end_case();

        finish_bench("tb_lol");
    end

endmodule
