`timescale 1ns/1fs
// Manual mode and the cosim wrapper's presets
module tb_manual;

    `include "bench.svh"

    logic        ref_clk = 1'b0;
    logic        fclk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        ctrl_rst_n = 1'b1;
    logic [15:0] q = 16'h00FF;
    logic        late = 1'b0;

    always #10 ref_clk = ~ref_clk;

    initial begin
        #1 ctrl_rst_n = 1'b0;
        #2 ctrl_rst_n = 1'b1;
    end
    always #(20.0 * 8 / 24 / 2) fclk = ~fclk;

    // wrapper as the loop deck uses it, reset high from time 0
    logic [20:0] din;
    logic [8:0]  mon;
    logic [28:0] dout;

    assign din = {div_clk, rst_n, q, late, fclk, ref_clk};

    pll_cosim cosim (.din(din), .mon(mon), .dout(dout));

    // N = 17, band 9, R_lo, fine 58.5
    logic [6:0]  b_band_t;
    logic [1:0]  b_band_m;
    logic [6:0]  b_fine;
    logic [2:0]  b_dith;
    logic        b_load_sel;
    logic [2:0]  b_p;
    logic [1:0]  b_s;
    logic        b_div_rst;
    logic        b_dco_en;
    logic        b_lock;
    logic        b_lol;
    logic [15:0] b_rdata;
    logic [4:0]  b_code;
    logic [3:0]  b_error;

    pll_ctrl #(
        .CTRL_RESET (16'h0003), .NDIV_RESET (16'd17), .BAND_RESET (16'd9),
        .GAIN_RESET (16'h4E31), .FINE_RESET (16'h3A80), .LOAD_RESET (16'h0001)
    ) preset_b (
        .ref_clk (ref_clk), .fclk (fclk), .div_clk (div_clk), .rst_n (ctrl_rst_n), .q (q), .late (late),
        .band_t (b_band_t), .band_m (b_band_m), .fine (b_fine), .dith (b_dith), .load_sel (b_load_sel),
        .p (b_p), .s (b_s), .div_rst (b_div_rst), .dco_en (b_dco_en), .lock (b_lock), .lol (b_lol),
        .reg_addr (4'd0), .reg_wdata (16'd0), .reg_we (1'b0), .reg_rdata (b_rdata),
        .code_used (b_code), .error (b_error)
    );

    // default product reset values, started by the register bus
    logic [6:0]  c_band_t;
    logic [1:0]  c_band_m;
    logic [6:0]  c_fine;
    logic [2:0]  c_dith;
    logic        c_load_sel;
    logic [2:0]  c_p;
    logic [1:0]  c_s;
    logic        c_div_rst;
    logic        c_dco_en;
    logic        c_lock;
    logic        c_lol;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] c_rdata;
    logic [4:0]  c_code;
    logic [3:0]  c_error;

    pll_ctrl by_register (
        .ref_clk (ref_clk), .fclk (fclk), .div_clk (div_clk), .rst_n (ctrl_rst_n), .q (q), .late (late),
        .band_t (c_band_t), .band_m (c_band_m), .fine (c_fine), .dith (c_dith), .load_sel (c_load_sel),
        .p (c_p), .s (c_s), .div_rst (c_div_rst), .dco_en (c_dco_en), .lock (c_lock), .lol (c_lol),
        .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (c_rdata),
        .code_used (c_code), .error (c_error)
    );

    xwatch #(.WIDTH(38), .NAME("pll_cosim outputs")) watch_cosim (
        .clk (ref_clk), .armed (1'b1), .value ({mon, dout}));

    xwatch #(.WIDTH(54), .NAME("preset pll_ctrl outputs")) watch_preset (
        .clk (ref_clk), .armed (1'b1),
        .value ({b_band_t, b_band_m, b_fine, b_dith, b_load_sel, b_p, b_s, b_div_rst, b_dco_en, b_lock, b_lol,
                 b_rdata, b_code, b_error}));

    xwatch #(.WIDTH(54), .NAME("register-started pll_ctrl outputs")) watch_register (
        .clk (ref_clk), .armed (1'b1),
        .value ({c_band_t, c_band_m, c_fine, c_dith, c_load_sel, c_p, c_s, c_div_rst, c_dco_en, c_lock, c_lol,
                 c_rdata, c_code, c_error}));

    // manual mode from reset never leaves LOCK_WAIT and LOCKED
    int other_states = 0;

    always @(posedge ref_clk)
        if ($realtime > 5.0 && cosim.logic_top.sequencer.state != 4'd11 && cosim.logic_top.sequencer.state != 4'd12)
            other_states++;

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        reg_addr = address;
        reg_wdata = value;
        reg_we = 1'b1;
        @(posedge ref_clk);
        #1;
        reg_we = 1'b0;
    endtask

    function automatic logic [8:0] bank(input int band);
        int units;
        units = 31 - band;
        return {2'(units >> 3), 7'((1 << (units % 8)) - 1)};
    endfunction

    // preset outputs of the wrapper: band 16, fine 64, R_hi, N = 24 (P 6, S 0)
    task automatic check_cosim_presets(input string when);
        check(dout[8:0] == bank(16) && dout[15:9] == 7'd64 && dout[19] == 1'b0,
              $sformatf("%s: band %b fine %0d load %b", when, dout[8:0], dout[15:9], dout[19]));
        check(dout[22:20] == 3'd6 && dout[24:23] == 2'd0 && dout[25] == 1'b0 && dout[26] == 1'b1,
              $sformatf("%s: p %0d s %0d div_rst %b dco_en %b", when, dout[22:20], dout[24:23], dout[25],
                        dout[26]));
        check(dout[27] == 1'b0 && dout[28] == 1'b0 && mon == 9'd0,
              $sformatf("%s: lock %b lol %b monitors %h", when, dout[27], dout[28], mon));
    endtask

    initial begin
        int ones;
        int cycles;

        begin_case("manual: the wrapper drives its presets from reset");
        #0.01;
        check_cosim_presets("at 10 ps");
        @(posedge ref_clk);
        #0.1;
        check(cosim.logic_top.sequencer.state === 4'd11, "first cycle is not LOCK_WAIT");
        check_cosim_presets("first reference edge");
        repeat (3) @(posedge ref_clk);
        #0.1;
        check(cosim.logic_top.sequencer.state === 4'd11, "reset release left LOCK_WAIT");
        check_cosim_presets("after the reset release");
        end_case();

        begin_case("manual: the wrapper locks on mid-code at N = 24, at the preset gains, with no calibration");
        cycles = 0;
        while (!dout[27] && cycles < 200) begin
            @(posedge ref_clk);
            #1;
            cycles++;
        end
        $display("  LOCK after %0d reference cycles", cycles);
        check(dout[27] && cycles < 75 && mon == 9'd0, $sformatf("LOCK %b after %0d cycles, mon %h", dout[27], cycles, mon));
        repeat (100) @(posedge ref_clk);
        #1;
        check(other_states == 0 && cosim.logic_top.kp == 8'h31 && cosim.logic_top.ki == 8'h4E
              && !cosim.logic_top.cal_done && !cosim.logic_top.tracking,
              $sformatf("%0d cycles outside LOCK_WAIT and LOCKED, gains %h %h", other_states, cosim.logic_top.ki,
                        cosim.logic_top.kp));
        end_case();

        begin_case("manual: another preset set (N 17, band 9, R_lo, fine 58.5)");
        check(preset_b.sequencer.state === 4'd11, "not LOCK_WAIT");
        check({b_band_m, b_band_t} == bank(9) && b_fine == 7'd58 && b_load_sel == 1'b1,
              $sformatf("band %b fine %0d load %b", {b_band_m, b_band_t}, b_fine, b_load_sel));
        check(b_p == 3'd4 && b_s == 2'd1 && b_div_rst == 1'b0 && b_dco_en == 1'b1, "divider or ring controls");
        ones = 0;
        repeat (600) begin
            @(posedge fclk);
            #0.1;
            ones += b_dith[0] + b_dith[1] + 2 * b_dith[2];
        end
        // quarter LSBs: d0 and d1 one each, d2 two
        check(ones >= 1199 && ones <= 1201, $sformatf("dither %0d quarter LSBs in 600 periods, want one half", ones));
        end_case();

        begin_case("manual: start by register writes");
        check(by_register.sequencer.state === 4'd0 && c_dco_en === 1'b0 && c_div_rst === 1'b1, "not IDLE");
        repeat (2) @(posedge ref_clk);
        #1;
        write_register(4'd2, 16'd3);
        write_register(4'd5, 16'd1);
        write_register(4'd4, 16'h2C40);
        write_register(4'd0, 16'h0003);
        check(by_register.sequencer.state === 4'd0, "left IDLE before the enable was seen");
        @(posedge ref_clk);
        #1;
        check(by_register.sequencer.state === 4'd11 && c_div_rst === 1'b0 && c_dco_en === 1'b1,
              "not LOCK_WAIT with the divider free and the ring on");
        check(by_register.filter.integ == 23'h2C4000, $sformatf("integrator %h", by_register.filter.integ));
        repeat (4) @(posedge fclk);
        #0.1;
        check({c_band_m, c_band_t} == bank(3) && c_load_sel == 1'b1 && c_fine == 7'h2C,
              $sformatf("band %b load %b fine %0d", {c_band_m, c_band_t}, c_load_sel, c_fine));
        end_case();

        finish_bench("tb_manual");
    end

endmodule
