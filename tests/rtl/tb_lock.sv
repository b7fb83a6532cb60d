`timescale 1ns/1fs
// Lock detection in manual mode at N = 24
module tb_lock;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0003;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "ctrl_harness.svh"

    localparam int N = 24;

    // fclk that puts a given count into 64 reference cycles
    task automatic set_fclk_count(input int count);
        fclk_period = 64.0 * 20.0 / real'(count);
    endtask

    // restart the lock wait: disable, then enable in manual mode
    task automatic restart_lock_wait();
        write_register(CTRL, 16'h0000);
        wait_cycles(4);
        write_register(CTRL, 16'h0003);
        wait_cycles(1);
        check(state() == LOCK_WAIT, "not in LOCK_WAIT after enable");
    endtask

    // feed codes and note the cycle, counted from 1, where LOCK rose
    task automatic feed_codes(input int codes [], output int rose_at);
        rose_at = 0;
        foreach (codes[k]) begin
            feed(codes[k]);
            if (lock && rose_at == 0)
                rose_at = k + 1;
        end
    endtask

    int bad_last [5] = '{2, -2, 7, -7, 9};
    int count_offsets [4] = '{-2, -1, 1, 2};

    initial begin
        int codes [];
        int rose_at;
        int model_run;
        int model_lock_edges;
        int dut_lock_edges;
        int mismatches;
        int code;

        @(posedge ref_clk);
        #1;
        reset_pulse();

        begin_case("lock: 64 good codes with the right count raise LOCK on the 64th");
        restart_lock_wait();
        codes = new[70];
        foreach (codes[k])
            codes[k] = (k % 3) - 1;
        feed_codes(codes, rose_at);
        check(rose_at == 64, $sformatf("LOCK rose on code %0d", rose_at));
        check(state() == LOCKED && error == 4'd0, "not LOCKED, or an error");
        end_case();

        begin_case("lock: 63 good codes then +8 or -8, never LOCK on that edge");
        for (int sign = -1; sign <= 1; sign += 2) begin
            restart_lock_wait();
            codes = new[63 + 1 + 64];
            foreach (codes[k])
                codes[k] = k == 63 ? 8 * sign : 0;
            feed_codes(codes, rose_at);
            check(rose_at == 64 + 64, $sformatf("code %0d on cycle 64: LOCK rose on code %0d, want 128",
                                                8 * sign, rose_at));
        end
        end_case();

        begin_case("lock: other last codes that must not give LOCK");
        foreach (bad_last[k]) begin
            restart_lock_wait();
            codes = new[63 + 1 + 64];
            foreach (codes[j])
                codes[j] = j == 63 ? bad_last[k] : 1;
            feed_codes(codes, rose_at);
            check(rose_at == 128, $sformatf("code %0d on cycle 64: LOCK rose on code %0d, want 128",
                                            bad_last[k], rose_at));
        end
        restart_lock_wait();
        codes = new[200];
        foreach (codes[j])
            codes[j] = (j % 40 == 39) ? 8 : 0;
        feed_codes(codes, rose_at);
        check(rose_at == 0, $sformatf("a +8 every 40 cycles: LOCK rose on code %0d", rose_at));
        end_case();

        begin_case("lock: count 8N +- 1 accepted, 8N +- 2 refused with error 7");
        foreach (count_offsets[k]) begin
            int offset;
            offset = count_offsets[k];
            write_register(CTRL, 16'h0000);
            set_fclk_count(8 * N + offset);
            wait_cycles(8);
            write_register(CTRL, 16'h0003);
            wait_cycles(1);
            codes = new[64 * 3];
            foreach (codes[j])
                codes[j] = 0;
            feed_codes(codes, rose_at);
            if (offset == 1 || offset == -1) begin
                check(rose_at == 64 && error == 4'd0,
                      $sformatf("count 8N%+0d: LOCK on code %0d, error %0d", offset, rose_at, error));
            end else begin
                check(rose_at == 0 && error == 4'd7 && state() == LOCK_WAIT,
                      $sformatf("count 8N%+0d: LOCK on code %0d, error %0d", offset, rose_at, error));
            end
        end
        write_register(CTRL, 16'h0000);
        set_fclk_count(8 * N);
        wait_cycles(8);
        write_register(CTRL, 16'h0003);
        wait_cycles(1);
        codes = new[70];
        foreach (codes[j])
            codes[j] = 0;
        feed_codes(codes, rose_at);
        check(rose_at == 64 && error == 4'd0, "right count again: no lock, or error left");
        end_case();

        begin_case("lock: right count after failed windows locks on the next window");
        write_register(CTRL, 16'h0000);
        set_fclk_count(8 * N + 2);
        wait_cycles(8);
        write_register(CTRL, 16'h0003);
        wait_cycles(1);
        codes = new[64 * 2];
        foreach (codes[j])
            codes[j] = 0;
        feed_codes(codes, rose_at);
        check(rose_at == 0 && error == 4'd7, "wrong count: LOCK or no error 7");
        set_fclk_count(8 * N);
        codes = new[64 * 3];
        feed_codes(codes, rose_at);
        check(rose_at > 0 && lock, "no LOCK once the count is right");
        end_case();

        begin_case("lock: random codes against the rule");
        restart_lock_wait();
        model_run = 0;
        model_lock_edges = 0;
        dut_lock_edges = 0;
        mismatches = 0;
        for (int k = 0; k < 20000; k++) begin
            int pick;
            pick = $urandom % 1000;
            if (pick < 3)
                code = ($urandom % 2) ? 8 : -8;
            else if (pick < 4)
                code = 9;
            else if (pick < 8)
                code = ($urandom % 2) ? 2 : -2;
            else
                code = int'($urandom % 3) - 1;
            model_run = code_good(code) ? model_run + 1 : 0;
            feed(code);
            if (model_run == 64)
                model_lock_edges++;
            if (lock)
                dut_lock_edges++;
            if (lock != (model_run == 64))
                mismatches++;
            if (lock || model_run == 64) begin
                restart_lock_wait();
                model_run = 0;
            end
        end
        $display("  %0d locks from the rule, %0d from the logic", model_lock_edges, dut_lock_edges);
        check(mismatches == 0 && model_lock_edges == dut_lock_edges && dut_lock_edges > 20,
              $sformatf("%0d mismatches", mismatches));
        end_case();

        check(lock_rises > 0, "no lock seen");
        finish_bench("tb_lock");
    end

endmodule
