`timescale 1ns/1ps
// Serial multiplier and divider against integer arithmetic
module tb_muldiv;

    `include "bench.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        divide = 1'b0;
    logic        chain = 1'b0;
    logic        round = 1'b0;
    logic [4:0]  bits = 5'd16;
    logic [15:0] a = '0;
    logic [31:0] b = '0;
    logic        done;
    logic [31:0] result;

    pll_muldiv dut (
        .clk (clk), .rst_n (rst_n), .start (start), .divide (divide), .chain (chain), .round (round), .bits (bits), .a (a),
        .b (b), .done (done), .result (result)
    );

    xwatch #(.WIDTH(33), .NAME("muldiv outputs")) watch (
        .clk (clk), .armed (1'b1), .value ({done, result}));

    always #10 clk = ~clk;

    // one operation, with the cycles from start to done
    task automatic run(input bit is_divide, input bit is_chain, input bit is_round, input longint x, input longint y,
                       output longint value, output int cycles, input int width = 16);
        @(negedge clk);
        bits = 5'(width);
        divide = is_divide;
        chain = is_chain;
        round = is_round;
        a = 16'(x);
        b = 32'(y);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        while (!done && cycles < 40) begin
            @(negedge clk);
            cycles++;
        end
        value = is_divide ? longint'(result[15:0]) : longint'(result);
    endtask

    // the quotient over k bits, of a dividend whose low 16 - k bits are zero
    function automatic longint quotient(input longint y, input longint x, input bit is_round, input int width);
        longint top;
        top = y >> (16 - width);
        if ((y >> 16) >= x)
            return 65535;
        if (is_round)
            return (2 * top + x) / (2 * x) > 65535 ? 65535 : (2 * top + x) / (2 * x);
        return top / x;
    endfunction

    initial begin
        longint value;
        longint x;
        longint y;
        longint z;
        int cycles;
        bit is_round;

        #1 rst_n = 1'b0;
        #5 rst_n = 1'b1;

        begin_case("muldiv: known products and quotients, and the cycle counts");
        run(0, 0, 0, 998, 24, value, cycles);
        check(value == 23952 && cycles == 17, $sformatf("998 x 24: %0d after %0d cycles", value, cycles));
        run(0, 0, 0, 65535, {16'd65535, 16'd65535}, value, cycles);
        check(value == 64'hFFFF_0000, $sformatf("65535 x 65535 + 65535: %0h", value));
        run(1, 0, 0, 260, 32'h0040_0000, value, cycles);
        check(value == 16131 && cycles == 17, $sformatf("2^22 / 260: %0d after %0d cycles", value, cycles));
        run(1, 0, 1, 260, 32'h0040_0000, value, cycles);
        check(value == 16132 && cycles == 18, $sformatf("2^22 / 260 rounded: %0d after %0d cycles", value, cycles));
        run(1, 0, 1, 10, 25, value, cycles);
        check(value == 3, $sformatf("25 / 10 rounded: %0d", value));
        run(1, 0, 1, 10, 24, value, cycles);
        check(value == 2, $sformatf("24 / 10 rounded: %0d", value));
        end_case();

        begin_case("muldiv: a quotient too wide, or a zero divisor, saturates");
        run(1, 0, 0, 64, 32'h0040_0000, value, cycles);
        check(value == 65535, $sformatf("2^22 / 64: %0d", value));
        run(1, 0, 1, 0, 12345, value, cycles);
        check(value == 65535, $sformatf("divisor 0: %0d", value));
        run(1, 0, 1, 3, 196607, value, cycles);
        check(value == 65535, $sformatf("196607 / 3 rounded: %0d", value));
        end_case();

        begin_case("muldiv: a chained divide takes the product");
        run(0, 0, 0, 41, {16'd7, 16'd1234}, value, cycles);
        run(1, 1, 1, 97, 32'hDEAD_BEEF, value, cycles);
        check(value == (41 * 1234 + 7 + 48) / 97, $sformatf("(41 x 1234 + 7) / 97 rounded: %0d", value));
        end_case();

        begin_case("muldiv: fewer bits, and a product over 12 bits into a quotient over 12");
        run(1, 0, 1, 33, 32'(20) << 15, value, cycles, 11);
        check(value == 621 && cycles == 13, $sformatf("20 x 2^10 / 33 over 11 bits: %0d after %0d cycles", value,
                                                     cycles));
        run(0, 0, 0, 998, 24, value, cycles, 12);
        check(value == 23952 * 16 && cycles == 13, $sformatf("998 x 24 over 12 bits: %0d after %0d cycles", value,
                                                             cycles));
        run(1, 1, 1, 33, 0, value, cycles, 12);
        check(value == 726, $sformatf("998 x 24 / 33 over 12 bits: %0d", value));
        end_case();

        begin_case("muldiv: 20000 random operands and widths");
        for (int k = 0; k < 20000; k++) begin
            int width;
            width = 1 + $urandom % 16;
            x = $urandom % 65536;
            if (k % 2 == 0) begin
                y = longint'($urandom) & ~((longint'(1) << 16) - (longint'(1) << width));
                run(0, 0, 0, x, y, value, cycles, width);
                z = (x * (y % 65536) + (y >> 16)) << (16 - width);
                check(value == z && cycles == width + 1,
                      $sformatf("%0d x %0d + %0d over %0d bits: %0d after %0d cycles, want %0d", x, y % 65536,
                                y >> 16, width, value, cycles, z));
            end else begin
                is_round = k % 4 == 1;
                y = (k % 8 == 3) ? longint'($urandom) : longint'($urandom % (x * 65536 + 1));
                y = y & ~((longint'(1) << (16 - width)) - 1);
                run(1, 0, is_round, x, y, value, cycles, width);
                z = quotient(y, x, is_round, width);
                check(value == z && cycles == width + (is_round ? 2 : 1),
                      $sformatf("%0d / %0d over %0d bits (round %b): %0d after %0d cycles, want %0d", y, x, width,
                                is_round, value, cycles, z));
            end
        end
        end_case();

        finish_bench("tb_muldiv");
    end

endmodule
