`timescale 1ns/1fs
// Register file, NDIV, BAND and LOAD rules and errors 1 and 6
module tb_regs;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd20;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "ctrl_harness.svh"

    task automatic expect_register(input logic [3:0] address, input logic [15:0] want, input string what);
        logic [15:0] value;
        read_register(address, value);
        check(value === want, $sformatf("%s: register %0d reads %h, want %h", what, address, value, want));
    endtask

    task automatic expect_ndiv(input int n, input int want_error, input string what);
        logic [15:0] value;
        read_register(NDIV, value);
        check(value == n && p == n / 4 && s == n % 4 && error == want_error,
              $sformatf("%s: NDIV %0d p %0d s %0d error %0d, want N %0d error %0d", what, value, p, s,
                        error, n, want_error));
    endtask

    initial begin
        logic [15:0] value;

        @(posedge ref_clk);
        #1;
        reset_pulse();
        wait_cycles(2);

        begin_case("regs: reset values");
        expect_register(CTRL, 16'h0000, "CTRL");
        expect_register(NDIV, 16'd20, "NDIV");
        expect_register(BAND, 16'd16, "BAND");
        expect_register(GAIN, 16'h4E31, "GAIN");
        expect_register(FINE, 16'h4000, "FINE");
        expect_register(LOAD, 16'h0000, "LOAD");
        expect_register(STATUS, 16'h1000, "STATUS: band 16, all flags low");
        expect_register(SEQ, 16'h0000, "SEQ: IDLE");
        for (int address = 8; address < 16; address++)
            expect_register(4'(address), 16'h0000, "unused address");
        check(p == 3'd5 && s == 2'd0 && dco_en == 1'b0 && div_rst == 1'b1 && lock == 1'b0 && lol == 1'b0,
              "reset outputs");
        check(band_t == 7'h7F && band_m == 2'b01 && fine == 7'd64 && dith == 3'b000 && load_sel == 1'b0,
              "reset DCO codes");
        end_case();

        begin_case("regs: write and read back");
        write_register(BAND, 16'hFFE9);
        expect_register(BAND, 16'd9, "BAND keeps five bits");
        write_register(GAIN, 16'h1234);
        expect_register(GAIN, 16'h1234, "GAIN");
        write_register(FINE, 16'hFFFF);
        expect_register(FINE, 16'h7FFF, "FINE keeps fifteen bits");
        write_register(LOAD, 16'h0003);
        expect_register(LOAD, 16'h0001, "LOAD keeps bit 0");
        wait_cycles(1);
        check(load_sel == 1'b1, "load_sel follows LOAD");
        read_register(STATUS, value);
        check(value[13] == 1'b1 && value[12:8] == 5'd9, $sformatf("STATUS load and band: %h", value));
        write_register(CTRL, 16'h000E);
        expect_register(CTRL, 16'h0006, "CTRL clear-LOL bit reads 0");
        write_register(CTRL, 16'h0000);
        write_register(BAND, 16'd16);
        write_register(LOAD, 16'd0);
        write_register(GAIN, 16'h4E31);
        write_register(FINE, 16'h4000);
        end_case();

        begin_case("regs: NDIV outside 16..24 refused with error 1");
        write_register(NDIV, 16'd15);
        wait_cycles(1);
        expect_ndiv(20, 1, "N = 15");
        write_register(NDIV, 16'd24);
        write_register(NDIV, 16'd25);
        wait_cycles(1);
        expect_ndiv(24, 1, "N = 25");
        write_register(NDIV, 16'd0);
        wait_cycles(1);
        expect_ndiv(24, 1, "N = 0");
        write_register(NDIV, 16'h0110);
        wait_cycles(1);
        expect_ndiv(24, 1, "N = 272, whose low bits read 16");
        end_case();

        begin_case("regs: NDIV 16..24 accepted");
        for (int n = 16; n <= 24; n++) begin
            write_register(NDIV, 16'(n));
            wait_cycles(1);
            expect_ndiv(n, 0, $sformatf("N = %0d", n));
        end
        write_register(NDIV, 16'd16);
        wait_cycles(1);
        expect_ndiv(16, 0, "N = 16 again");
        end_case();

        begin_case("regs: NDIV written while enabled refused with error 6");
        write_register(CTRL, 16'h0001);
        wait_cycles(3);
        read_register(STATUS, value);
        check(value[2] == 1'b1, "busy while starting");
        write_register(NDIV, 16'd20);
        wait_cycles(1);
        expect_ndiv(16, 6, "N = 20 while enabled");
        write_register(NDIV, 16'd30);
        wait_cycles(1);
        expect_ndiv(16, 6, "N = 30 while enabled");
        read_register(STATUS, value);
        check(value[7:4] == 4'd6, $sformatf("STATUS error field %0d", value[7:4]));
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'd20);
        wait_cycles(1);
        expect_ndiv(20, 0, "N = 20 once disabled");
        end_case();

        begin_case("regs: BAND and LOAD written while enabled refused with error 6");
        write_register(BAND, 16'd12);
        write_register(LOAD, 16'd0);
        write_register(CTRL, 16'h0003);
        wait_cycles(2);
        check(state() == LOCK_WAIT && error == 4'd0, "manual start");
        write_register(BAND, 16'd20);
        wait_cycles(2);
        read_register(BAND, value);
        check(value == 16'd12 && error == 4'd6 && band_m == 2'b10 && band_t == 7'h07,
              $sformatf("BAND reads %0d, error %0d, bank %b", value, error, {band_m, band_t}));
        write_register(CTRL, 16'h0000);
        write_register(CTRL, 16'h0003);
        check(error == 4'd0, "a start clears error 6");
        write_register(LOAD, 16'd1);
        wait_cycles(2);
        read_register(LOAD, value);
        check(value == 16'd0 && load_sel == 1'b0 && error == 4'd6,
              $sformatf("LOAD reads %0d, load_sel %b, error %0d", value, load_sel, error));
        write_register(CTRL, 16'h0000);
        write_register(CTRL, 16'h0003);
        write_register(GAIN, 16'h2040);
        wait_cycles(1);
        read_register(GAIN, value);
        check(value == 16'h2040 && error == 4'd0, "GAIN written while enabled");
        read_register(SEQ, value);
        check(value == 16'(LOCK_WAIT), $sformatf("SEQ reads %0d in LOCK_WAIT", value));
        write_register(CTRL, 16'h0000);
        write_register(GAIN, 16'h4E31);
        write_register(BAND, 16'd16);
        end_case();

        begin_case("regs: a start clears the error");
        write_register(NDIV, 16'd40);
        wait_cycles(1);
        check(error == 4'd1, "error 1 set");
        write_register(CTRL, 16'h0001);
        wait_cycles(1);
        check(error == 4'd0, $sformatf("error %0d after start", error));
        write_register(CTRL, 16'h0000);
        end_case();

        finish_bench("tb_regs");
    end

endmodule
