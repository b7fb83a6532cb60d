`timescale 1ns/1ps
// Sequential divider against integer division
module tb_divide;

    `include "bench.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [31:0] dividend = '0;
    logic [15:0] divisor = '0;
    logic [4:0]  bits = '0;
    logic        busy;
    logic        done;
    logic [15:0] quotient;

    pll_divide dut (
        .clk (clk), .rst_n (rst_n), .start (start), .dividend (dividend), .divisor (divisor), .bits (bits),
        .busy (busy), .done (done), .quotient (quotient)
    );

    xwatch #(.WIDTH(18), .NAME("divider outputs")) watch (
        .clk (clk), .armed (1'b1), .value ({busy, done, quotient}));

    always #10 clk = ~clk;

    // divide and count the cycles from start to done
    task automatic divide(input longint a, input longint b, input int width, output longint q, output int cycles);
        @(negedge clk);
        dividend = 32'(a);
        divisor = 16'(b);
        bits = 5'(width);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        while (!done && cycles < 40) begin
            @(negedge clk);
            cycles++;
        end
        q = quotient;
    endtask

    function automatic longint expected(input longint a, input longint b, input int width);
        longint top;
        top = (longint'(1) << width) - 1;
        if (b == 0 || a / b > top)
            return top;
        return a / b;
    endfunction

    initial begin
        longint q;
        longint a;
        longint b;
        int cycles;
        int width;

        #1 rst_n = 1'b0;
        #5 rst_n = 1'b1;

        begin_case("divide: known quotients and the cycle count");
        divide(100, 7, 6, q, cycles);
        check(q == 14 && cycles == 8, $sformatf("100 / 7 in 6 bits: %0d after %0d cycles", q, cycles));
        divide(32'h0040_0000 + 134, 268, 16, q, cycles);
        check(q == 15650 && cycles == 18, $sformatf("2^22 / 268 rounded: %0d after %0d cycles", q, cycles));
        divide(64, 64, 6, q, cycles);
        check(q == 1, $sformatf("64 / 64: %0d", q));
        divide(63, 64, 6, q, cycles);
        check(q == 0, $sformatf("63 / 64: %0d", q));
        end_case();

        begin_case("divide: a quotient too wide, or a zero divisor, saturates");
        divide(64 * 64, 64, 6, q, cycles);
        check(q == 63, $sformatf("4096 / 64 in 6 bits: %0d", q));
        divide(4095, 64, 6, q, cycles);
        check(q == 63, $sformatf("4095 / 64 in 6 bits: %0d", q));
        divide(12345, 0, 12, q, cycles);
        check(q == 4095, $sformatf("divisor 0 in 12 bits: %0d", q));
        divide(32'hFFFF_FFFF, 1, 16, q, cycles);
        check(q == 65535, $sformatf("2^32 - 1 / 1 in 16 bits: %0d", q));
        end_case();

        begin_case("divide: 20000 random operands");
        for (int k = 0; k < 20000; k++) begin
            width = 1 + $urandom % 16;
            b = $urandom % 65536;
            a = (k % 3 == 0) ? longint'($urandom) : longint'($urandom % (b * (longint'(1) << width) + 1));
            divide(a, b, width, q, cycles);
            check(q == expected(a, b, width) && cycles == width + 2,
                  $sformatf("%0d / %0d in %0d bits: %0d after %0d cycles, want %0d", a, b, width, q, cycles,
                            expected(a, b, width)));
        end
        end_case();

        finish_bench("tb_divide");
    end

endmodule
