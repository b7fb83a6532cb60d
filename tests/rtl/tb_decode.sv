`timescale 1ns/1ps
// TDC decode over every tap pattern
module tb_decode;

    `include "bench.svh"

    logic [15:0]       q;
    logic              late;
    logic signed [4:0] code;
    logic              saturated;

    tdc_decode dut (.q(q), .late(late), .code(code), .saturated(saturated));

    function automatic int ones(input logic [15:0] taps);
        int n = 0;
        for (int k = 0; k < 16; k++)
            n += taps[k];
        return n;
    endfunction

    task automatic expect_code(input logic [15:0] taps, input logic arbiter, input int want,
                               input bit want_saturated, input string what);
        q = taps;
        late = arbiter;
        #1;
        check(code == want && saturated == want_saturated,
              $sformatf("%s: q=%h late=%b gave %0d (saturated %b), want %0d", what, taps, arbiter,
                        code, saturated, want));
    endtask

    initial begin
        int want;
        bit edge_in_line;

        begin_case("decode: thermometer codes -7..+7");
        for (int c = -7; c <= 7; c++) begin
            expect_code(16'((32'd1 << (c + 8)) - 1), 1'b0, c, 1'b0, "thermometer, early");
            expect_code(16'((32'd1 << (c + 8)) - 1), 1'b1, c, 1'b0, "thermometer, late");
        end
        end_case();

        begin_case("decode: saturation takes the arbiter's sign");
        expect_code(16'h0000, 1'b1, -8, 1'b1, "no tap passed, late");
        expect_code(16'h0000, 1'b0, 8, 1'b1, "no tap passed, early");
        expect_code(16'hFFFF, 1'b0, 8, 1'b1, "every tap passed, early");
        expect_code(16'hFFFF, 1'b1, -8, 1'b1, "every tap passed, late");
        end_case();

        begin_case("decode: pulse's falling edge inside the line");
        expect_code(16'hFF00, 1'b0, 8, 1'b1, "q[0]=0 q[15]=1 popcount 8, early");
        expect_code(16'hFF00, 1'b1, -8, 1'b1, "q[0]=0 q[15]=1 popcount 8, late");
        expect_code(16'h8000, 1'b0, 8, 1'b1, "only q[15]");
        expect_code(16'hFFFE, 1'b0, 8, 1'b1, "all but q[0]");
        expect_code(16'h7FFF, 1'b0, 7, 1'b0, "all but q[15] is a plain +7");
        end_case();

        begin_case("decode: all 2^17 inputs against the rule");
        for (int pattern = 0; pattern < 65536; pattern++) begin
            for (int arbiter = 0; arbiter < 2; arbiter++) begin
                q = 16'(pattern);
                late = arbiter[0];
                edge_in_line = !q[0] && q[15];
                if (ones(q) == 0 || ones(q) == 16 || edge_in_line)
                    want = late ? -8 : 8;
                else
                    want = ones(q) - 8;
                #1;
                check(code == want && saturated == (want == 8 || want == -8),
                      $sformatf("q=%h late=%b gave %0d, want %0d", q, late, code, want));
            end
        end
        end_case();

        finish_bench("tb_decode");
    end

endmodule
