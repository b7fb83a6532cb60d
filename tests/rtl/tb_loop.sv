`timescale 1ns/1fs
// Closed loop in manual mode around a one-band DCO, divider and TDC
module tb_loop;

    `include "bench.svh"

    localparam real T_REF = 20.0;

    // DCO at fine 64.0, its fine step, the TDC step and N; set per case
    real F0 = 1.2e9;
    real KF = 1.5e6;
    real D_NS = 0.028;
    int  N = 24;

    logic        ref_clk = 1'b0;
    logic        fclk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] q = 16'h00FF;
    logic        late = 1'b0;
    logic [6:0]  band_t;
    logic [1:0]  band_m;
    logic [6:0]  fine;
    logic [2:0]  dith;
    logic        load_sel;
    logic [2:0]  p;
    logic [1:0]  s;
    logic        div_rst;
    logic        dco_en;
    logic        lock;
    logic        lol;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic signed [4:0] code_used;
    logic [3:0]  error;

    // a = 0.085 at 1.2 GHz, 1.5 MHz a fine LSB and D = 28 ps: Kp = 0.0952 LSB
    // (49/512), Ki = Kp/40 (78/32768)
    pll_ctrl #(
        .CTRL_RESET (16'h0003),
        .NDIV_RESET (16'd24),
        .BAND_RESET (16'd16),
        .GAIN_RESET (16'h4E31),
        .FINE_RESET (16'h4000),
        .LOAD_RESET (16'h0000)
    ) dut (
        .ref_clk (ref_clk), .fclk (fclk), .div_clk (div_clk), .rst_n (rst_n), .q (q), .late (late),
        .band_t (band_t), .band_m (band_m), .fine (fine), .dith (dith), .load_sel (load_sel),
        .p (p), .s (s), .div_rst (div_rst), .dco_en (dco_en), .lock (lock), .lol (lol),
        .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata),
        .code_used (code_used), .error (error)
    );

    xwatch #(.WIDTH(38), .NAME("pll_ctrl outputs")) watch (
        .clk (ref_clk), .armed (1'b1),
        .value ({band_t, band_m, fine, dith, load_sel, p, s, div_rst, dco_en, lock, lol, code_used, error})
    );

    // reference: the DCO starts with the reset at 0.1 ns, so the first
    // divider edges come at 20.1 ns and the reference starts 200 ps behind
    real     ref_step = 0.0;
    realtime ref_edge = 0.0;

    initial begin
        #0.3;
        forever begin
            ref_clk = 1'b1;
            ref_edge = $realtime;
            #(T_REF / 2);
            ref_clk = 1'b0;
            #(T_REF / 2 + ref_step);
            ref_step = 0.0;
        end
    end

    // DCO, divider and fclk
    int      model_ratio = N;
    int      div_count = 0;
    int      pulse_left = 0;
    int      fclk_count = 0;
    realtime rise_time [4] = '{-1.0e6, -1.0e6, -1.0e6, -1.0e6};
    realtime fall_time [4] = '{-1.0e6, -1.0e6, -1.0e6, -1.0e6};
    real     frequency;

    // dither units of 1/4, 1/4 and 1/2 LSB
    function automatic real units(input logic [2:0] bits);
        return 0.25 * real'(bits[0]) + 0.25 * real'(bits[1]) + 0.5 * real'(bits[2]);
    endfunction

    task automatic dco_edge();
        if (div_rst) begin
            div_count = 0;
        end else begin
            div_count++;
            if (div_count == model_ratio) begin
                div_count = 0;
                rise_time = '{$realtime, rise_time[0], rise_time[1], rise_time[2]};
                fall_time = '{1.0e6, fall_time[0], fall_time[1], fall_time[2]};
                pulse_left = 4;
                div_clk = 1'b1;
            end
        end
        if (pulse_left > 0) begin
            pulse_left--;
            if (pulse_left == 0) begin
                fall_time[0] = $realtime;
                div_clk = 1'b0;
            end
        end
        fclk_count++;
        if (fclk_count == 4) begin
            fclk_count = 0;
            fclk = ~fclk;
        end
    endtask

    always begin
        if (dco_en !== 1'b1)
            @(posedge dco_en);
        frequency = F0 + KF * (real'(fine) - 64.0 + units(dith));
        #(1.0e9 / frequency);
        if (dco_en === 1'b1)
            dco_edge();
    end

    // TDC: taps of the divider pulse at the sampling instant, and the arbiter
    function automatic bit divider_high(input realtime t);
        for (int k = 0; k < 4; k++)
            if (rise_time[k] <= t && t < fall_time[k])
                return 1'b1;
        return 1'b0;
    endfunction

    real phase_error;       // divider edge minus reference edge, ns
    bit  phase_valid = 1'b0;

    always @(posedge ref_clk) begin
        realtime sample;
        realtime nearest;
        #9.0;
        sample = ref_edge + 7.5 * D_NS;
        for (int k = 0; k < 16; k++)
            q[k] = divider_high(sample - k * D_NS);
        nearest = rise_time[0];
        for (int k = 1; k < 4; k++)
            if ((rise_time[k] - ref_edge) ** 2 < (nearest - ref_edge) ** 2)
                nearest = rise_time[k];
        late = nearest > ref_edge;
        phase_error = nearest - ref_edge;
        phase_valid = nearest > 0.0;
    end

    // register writes
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = value;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    // run until lock or a limit; track the phase error
    int      lock_cycle;
    realtime lock_time;
    real     worst_after_lock;
    real     sum_square;
    int      samples;
    int      lol_seen;

    task automatic run_to_lock(input int limit, output bit locked);
        locked = 1'b0;
        lock_cycle = -1;
        for (int k = 0; k < limit; k++) begin
            @(posedge ref_clk);
            #1;
            if (lock) begin
                locked = 1'b1;
                lock_cycle = k;
                lock_time = $realtime;
                break;
            end
        end
    endtask

    task automatic hold_lock(input int cycles);
        worst_after_lock = 0.0;
        sum_square = 0.0;
        samples = 0;
        lol_seen = 0;
        for (int k = 0; k < cycles; k++) begin
            @(posedge ref_clk);
            #9.5;
            if (!lock || lol)
                lol_seen++;
            if (phase_error * phase_error > worst_after_lock * worst_after_lock)
                worst_after_lock = phase_error;
            sum_square += phase_error * phase_error;
            samples++;
        end
    endtask

    initial begin
        bit locked;
        real settle_limit;
        int settled_cycle;

        #0.1 rst_n = 1'b0;
        #5 rst_n = 1'b1;

        begin_case("loop: 200 ps reference step from preset lock, manual mode");
        settled_cycle = -1;
        fork
            run_to_lock(1000, locked);
            begin
                for (int k = 0; k < 1000; k++) begin
                    @(posedge ref_clk);
                    #9.5;
                    if (k < 30)
                        $display("  cycle %0d: phase error %6.1f ps, code %0d, fine %0d", k,
                                 phase_error * 1000.0, code_used, fine);
                    if (settled_cycle < 0 && phase_valid && phase_error * phase_error < D_NS * D_NS)
                        settled_cycle = k;
                    if (lock)
                        break;
                end
            end
        join
        $display("  phase error inside one step after %0d cycles, lock after %0d cycles (%0.2f us)",
                 settled_cycle, lock_cycle, lock_time / 1000.0);
        check(locked, "LOCK never rose");
        check(settled_cycle > 0 && settled_cycle < 150, $sformatf("settled at cycle %0d", settled_cycle));
        check(lock_cycle >= 64 && lock_cycle < 400, $sformatf("lock at cycle %0d", lock_cycle));
        check(error == 4'd0, $sformatf("error %0d", error));
        hold_lock(200);
        $display("  after lock: worst phase error %0.1f ps, rms %0.1f ps over %0d cycles",
                 worst_after_lock * 1000.0, $sqrt(sum_square / samples) * 1000.0, samples);
        check(lol_seen == 0, "lock lost while holding");
        check(worst_after_lock * worst_after_lock < (2 * D_NS) ** 2,
              $sformatf("phase error %0.1f ps after lock", worst_after_lock * 1000.0));
        end_case();

        begin_case("loop: 200 ps step applied in lock");
        @(posedge ref_clk);
        #5 ref_step = 0.2;
        settled_cycle = -1;
        for (int k = 0; k < 120; k++) begin
            @(posedge ref_clk);
            #9.5;
            if (k < 30)
                $display("  cycle %0d: phase error %6.1f ps, code %0d, fine %0d", k,
                         phase_error * 1000.0, code_used, fine);
            if (settled_cycle < 0 && phase_error * phase_error < (D_NS / 2) ** 2)
                settled_cycle = k;
        end
        $display("  phase error inside half a step %0d cycles after the step", settled_cycle);
        check(settled_cycle > 5 && settled_cycle < 60, $sformatf("settled at cycle %0d", settled_cycle));
        hold_lock(300);
        check(lol_seen == 0, "the step caused a loss of lock");
        check(worst_after_lock * worst_after_lock < (8.5 * D_NS) ** 2,
              $sformatf("worst phase error %0.1f ps", worst_after_lock * 1000.0));
        hold_lock(100);
        check(worst_after_lock * worst_after_lock < (2 * D_NS) ** 2,
              $sformatf("phase error %0.1f ps after settling", worst_after_lock * 1000.0));
        end_case();

        begin_case("loop: divider one channel off gives error 7 and no lock");
        write_register(4'd0, 16'h0000);
        model_ratio = N + 1;
        write_register(4'd4, 16'h6155);
        repeat (3) @(posedge ref_clk);
        write_register(4'd0, 16'h0003);
        run_to_lock(1000, locked);
        check(!locked, "LOCK rose on the wrong channel");
        check(error == 4'd7, $sformatf("error %0d, want 7", error));
        check(dut.sequencer.state == 4'd11, "left LOCK_WAIT");
        end_case();

        // N = 16 (0.8 GHz, 1.0 MHz a fine LSB), D = 24 ps, and gains 1.4 times
        // a = 0.085: Kp = 1.4 x 0.0816 = 0.114 LSB (58/512), Ki = Kp/40 (93/32768)
        begin_case("loop: N = 16, D = 24 ps, 1.4 x the design gain, acquisition gear from 2 MHz off");
        write_register(4'd0, 16'h0000);
        model_ratio = 16;
        N = 16;
        F0 = 0.8e9;
        KF = 1.0e6;
        D_NS = 0.024;
        write_register(4'd1, 16'd16);
        write_register(4'd3, 16'h5D3A);
        write_register(4'd4, 16'h4200);
        repeat (3) @(posedge ref_clk);
        force dut.gear_acquire = 1'b1;
        // restart the divider on a reference edge, as ALIGN does
        @(posedge ref_clk);
        div_count = 0;
        write_register(4'd0, 16'h0003);
        settled_cycle = -1;
        begin
            int near_run;
            near_run = 0;
            for (int k = 0; k < 600 && settled_cycle < 0; k++) begin
                @(posedge ref_clk);
                #9.5;
                near_run = (code_used >= -2 && code_used <= 2) ? near_run + 1 : 0;
                if (near_run == 16)
                    settled_cycle = k;
            end
        end
        $display("  acquisition gear: 16 codes within +-2 after %0d cycles", settled_cycle);
        check(settled_cycle > 0 && settled_cycle < 80, "the acquisition gear did not settle in 80 cycles");
        hold_lock(100);
        check(worst_after_lock * worst_after_lock < (3 * D_NS) ** 2,
              $sformatf("acquisition gear: phase error %0.1f ps after settling", worst_after_lock * 1000.0));
        release dut.gear_acquire;
        run_to_lock(400, locked);
        check(locked && error == 4'd0, $sformatf("no lock, error %0d", error));
        hold_lock(300);
        $display("  after lock: worst phase error %0.1f ps, rms %0.1f ps", worst_after_lock * 1000.0,
                 $sqrt(sum_square / samples) * 1000.0);
        check(lol_seen == 0, "lock lost while holding");
        check(worst_after_lock * worst_after_lock < (2 * D_NS) ** 2,
              $sformatf("phase error %0.1f ps after lock", worst_after_lock * 1000.0));
        end_case();

        // 150 ps is 6.25 D, inside the TDC's range
        begin_case("loop: N = 16, D = 24 ps, 1.4 x the design gain, 150 ps step in lock");
        @(posedge ref_clk);
        #5 ref_step = 0.15;
        hold_lock(300);
        check(lol_seen == 0, "the step caused a loss of lock");
        hold_lock(100);
        check(worst_after_lock * worst_after_lock < (2 * D_NS) ** 2,
              $sformatf("phase error %0.1f ps after settling", worst_after_lock * 1000.0));
        end_case();

        finish_bench("tb_loop");
    end

endmodule
