`timescale 1ns/1fs
// Reset: no unknown output from the first reference edge
module tb_reset;

    `include "bench.svh"

    logic        ref_clk = 1'b0;
    logic        fclk = 1'b0;
    logic        fclk_stopped = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] q = 16'h00FF;
    logic        late = 1'b0;
    logic        armed = 1'b0;

    always #10 ref_clk = ~ref_clk;
    always #3.3 fclk = ~fclk;
    always #12.1 div_clk = ~div_clk;

    // outputs of each instance as one vector: band_t band_m fine dith load_sel
    // p s div_rst dco_en lock lol reg_rdata code error
    logic [53:0] product;
    logic [53:0] auto_start;
    logic [53:0] no_fclk;
    logic [8:0]  mon;
    logic [28:0] dout;

    pll_ctrl product_dut (
        .ref_clk (ref_clk), .fclk (fclk), .div_clk (div_clk), .rst_n (rst_n), .q (q), .late (late),
        .band_t (product[53:47]), .band_m (product[46:45]), .fine (product[44:38]), .dith (product[37:35]),
        .load_sel (product[34]), .p (product[33:31]), .s (product[30:29]), .div_rst (product[28]),
        .dco_en (product[27]), .lock (product[26]), .lol (product[25]),
        .reg_addr (4'd6), .reg_wdata (16'd0), .reg_we (1'b0), .reg_rdata (product[24:9]),
        .code_used (product[8:4]), .error (product[3:0])
    );

    pll_ctrl #(.CTRL_RESET(16'h0001), .NDIV_RESET(16'd16), .BAND_RESET(16'd0), .FINE_RESET(16'h7FFF)) auto_dut (
        .ref_clk (ref_clk), .fclk (fclk), .div_clk (div_clk), .rst_n (rst_n), .q (q), .late (late),
        .band_t (auto_start[53:47]), .band_m (auto_start[46:45]), .fine (auto_start[44:38]),
        .dith (auto_start[37:35]), .load_sel (auto_start[34]), .p (auto_start[33:31]), .s (auto_start[30:29]),
        .div_rst (auto_start[28]), .dco_en (auto_start[27]), .lock (auto_start[26]), .lol (auto_start[25]),
        .reg_addr (4'd6), .reg_wdata (16'd0), .reg_we (1'b0), .reg_rdata (auto_start[24:9]),
        .code_used (auto_start[8:4]), .error (auto_start[3:0])
    );

    pll_ctrl no_fclk_dut (
        .ref_clk (ref_clk), .fclk (fclk_stopped), .div_clk (fclk_stopped), .rst_n (rst_n), .q (q), .late (late),
        .band_t (no_fclk[53:47]), .band_m (no_fclk[46:45]), .fine (no_fclk[44:38]), .dith (no_fclk[37:35]),
        .load_sel (no_fclk[34]), .p (no_fclk[33:31]), .s (no_fclk[30:29]), .div_rst (no_fclk[28]),
        .dco_en (no_fclk[27]), .lock (no_fclk[26]), .lol (no_fclk[25]),
        .reg_addr (4'd6), .reg_wdata (16'd0), .reg_we (1'b0), .reg_rdata (no_fclk[24:9]),
        .code_used (no_fclk[8:4]), .error (no_fclk[3:0])
    );

    // an automatic start with tracking, closed around the behavioural plant
    logic        cal_rst_n = 1'b1;
    logic        plant_fclk;
    logic        plant_div_clk;
    logic [15:0] plant_q;
    logic        plant_late;
    logic [53:0] closed;

    pll_ctrl #(.CTRL_RESET(16'h0005), .NDIV_RESET(16'd20)) closed_dut (
        .ref_clk (ref_clk), .fclk (plant_fclk), .div_clk (plant_div_clk), .rst_n (cal_rst_n), .q (plant_q),
        .late (plant_late),
        .band_t (closed[53:47]), .band_m (closed[46:45]), .fine (closed[44:38]), .dith (closed[37:35]),
        .load_sel (closed[34]), .p (closed[33:31]), .s (closed[30:29]), .div_rst (closed[28]),
        .dco_en (closed[27]), .lock (closed[26]), .lol (closed[25]),
        .reg_addr (4'd6), .reg_wdata (16'd0), .reg_we (1'b0), .reg_rdata (closed[24:9]),
        .code_used (closed[8:4]), .error (closed[3:0])
    );

    plant plant (
        .ref_clk (ref_clk), .band_t (closed[53:47]), .band_m (closed[46:45]), .fine (closed[44:38]),
        .dith (closed[37:35]), .load_sel (closed[34]), .p (closed[33:31]), .s (closed[30:29]),
        .div_rst (closed[28]), .dco_en (closed[27]), .fclk (plant_fclk), .div_clk (plant_div_clk), .q (plant_q),
        .late (plant_late)
    );

    logic closed_armed = 1'b0;

    xwatch #(.WIDTH(54), .NAME("closed loop")) watch_closed (
        .clk(ref_clk), .armed(closed_armed), .value(closed));

    // reset values of the closed loop's instance: band 16, fine 64, N = 20,
    // STATUS busy in RESET
    localparam logic [53:0] CLOSED_RESET = {7'h7F, 2'b01, 7'd64, 3'b000, 1'b0, 3'd5, 2'd0, 1'b1, 1'b0,
                                            1'b0, 1'b0, 16'h1004, 5'd0, 4'd0};

    pll_cosim cosim (.din({div_clk, rst_n, q, late, fclk, ref_clk}), .mon(mon), .dout(dout));

    xwatch #(.WIDTH(54), .NAME("product reset values")) watch_product (
        .clk(ref_clk), .armed(armed), .value(product));
    xwatch #(.WIDTH(54), .NAME("auto-start preset")) watch_auto (
        .clk(ref_clk), .armed(armed), .value(auto_start));
    xwatch #(.WIDTH(54), .NAME("stopped fclk")) watch_stopped (
        .clk(ref_clk), .armed(armed), .value(no_fclk));
    xwatch #(.WIDTH(38), .NAME("cosim wrapper")) watch_cosim (
        .clk(ref_clk), .armed(armed), .value({mon, dout}));

    // expected values while reset is asserted
    localparam logic [53:0] PRODUCT_RESET = {7'h7F, 2'b01, 7'd64, 3'b000, 1'b0, 3'd5, 2'd0, 1'b1, 1'b0,
                                             1'b0, 1'b0, 16'h1000, 5'd0, 4'd0};
    localparam logic [53:0] AUTO_RESET = {7'h7F, 2'b11, 7'd127, 3'b000, 1'b0, 3'd4, 2'd0, 1'b1, 1'b0,
                                          1'b0, 1'b0, 16'h0000, 5'd0, 4'd0};
    localparam logic [28:0] COSIM_RESET = {1'b0, 1'b0, 1'b1, 1'b0, 2'd0, 3'd6, 1'b0, 3'b000, 7'd64,
                                           2'b01, 7'h7F};

    // Once released, the auto-start instance's dither shows its preset fraction (255/256, the
    // lower level of the top pair) from the first fclk edge, so its dither bits are left out.
    task automatic expect_reset_values(input string when, input bit released = 1'b0);
        logic [53:0] mask;
        mask = released ? ~(54'h7 << 35) : '1;
        check(product === PRODUCT_RESET, $sformatf("%s: product %h, want %h", when, product, PRODUCT_RESET));
        check((auto_start[53:25] & mask[53:25]) === (AUTO_RESET[53:25] & mask[53:25])
              && auto_start[8:0] === AUTO_RESET[8:0],
              $sformatf("%s: auto-start %h, want %h", when, auto_start, AUTO_RESET));
        check(no_fclk === PRODUCT_RESET, $sformatf("%s: stopped fclk %h", when, no_fclk));
        check(dout === COSIM_RESET && mon === 9'd0, $sformatf("%s: cosim %h, want %h", when, dout, COSIM_RESET));
    endtask

    initial begin
        begin_case("reset: outputs known with reset values from the first edge");
        #1 rst_n = 1'b0;
        armed = 1'b1;
        @(posedge ref_clk);
        #0.1;
        expect_reset_values("first edge in reset");
        #40 rst_n = 1'b1;
        @(posedge ref_clk);
        #0.1;
        expect_reset_values("first edge after release", 1'b1);
        end_case();

        begin_case("reset: states after release");
        repeat (3) @(posedge ref_clk);
        #0.1;
        check(product_dut.sequencer.state === 4'd0, "product reset is not IDLE");
        check(auto_dut.sequencer.state === 4'd1, "auto-start preset is not in RESET");
        check(cosim.logic_top.sequencer.state === 4'd11, "wrapper is not in LOCK_WAIT");
        check(auto_start[27] === 1'b0 && auto_start[28] === 1'b1, "RESET state must hold the ring off");
        end_case();

        begin_case("reset: random TDC inputs for 3000 cycles leave no unknown");
        for (int k = 0; k < 3000; k++) begin
            @(posedge ref_clk);
            #1;
            q = 16'($urandom);
            late = 1'($urandom);
        end
        check(!$isunknown(auto_dut.sequencer.state), "auto-start state unknown");
        end_case();

        begin_case("reset: asserted mid-run, outputs return to reset values at once");
        @(posedge ref_clk);
        #3;
        rst_n = 1'b0;
        #1;
        q = 16'h00FF;
        late = 1'b0;
        expect_reset_values("1 ns into reset, before any edge");
        @(posedge ref_clk);
        #0.1;
        expect_reset_values("first edge in reset");
        #25 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        #0.1;
        check(product_dut.sequencer.state === 4'd0 && auto_dut.sequencer.state === 4'd1
              && cosim.logic_top.sequencer.state === 4'd11, "states after the second reset");
        end_case();

        begin_case("reset: asserted in each calibration and in lock, the closed loop returns to reset values");
        #1 cal_rst_n = 1'b0;
        #25 cal_rst_n = 1'b1;
        closed_armed = 1'b1;
        for (int target = 3; target <= 12; target++) begin
            int waited;
            waited = 0;
            while (closed_dut.sequencer.state != target && waited < 3000) begin
                @(posedge ref_clk);
                waited++;
            end
            check(closed_dut.sequencer.state == target, $sformatf("state %0d never reached", target));
            // ALIGN lasts two cycles; every other state is reset well inside
            repeat (target == 6 ? 1 : 20) @(posedge ref_clk);
            #3 cal_rst_n = 1'b0;
            #1;
            check(closed[53:9] === CLOSED_RESET[53:9] && closed[3:0] === 4'd0,
                  $sformatf("reset in state %0d: outputs %h, want %h", target, closed, CLOSED_RESET));
            #25 cal_rst_n = 1'b1;
        end
        begin
            int waited;
            waited = 0;
            while (closed[26] !== 1'b1 && waited < 3000) begin
                @(posedge ref_clk);
                waited++;
            end
            check(closed[26] === 1'b1 && closed[3:0] === 4'd0, "no lock after the last reset");
        end
        end_case();

        repeat (20) @(posedge ref_clk);
        check(watch_product.unknowns == 0 && watch_auto.unknowns == 0 && watch_stopped.unknowns == 0
              && watch_cosim.unknowns == 0 && watch_closed.unknowns == 0, "unknown outputs seen");
        finish_bench("tb_reset");
    end

endmodule
