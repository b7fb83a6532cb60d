`timescale 1ns/1ps
// PI filter against an integer model
module tb_filter;

    `include "bench.svh"

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              preset = 1'b0;
    logic              run = 1'b0;
    logic              acquire = 1'b0;
    logic [14:0]       preset_word = 15'h4000;
    logic [7:0]        kp = 8'd11;
    logic [7:0]        ki = 8'd1;
    logic              negative = 1'b0;
    logic [3:0]        magnitude = '0;
    logic [14:0]       word;
    logic [14:0]       word_next;

    pll_filter dut (
        .clk (clk), .rst_n (rst_n), .preset (preset), .run (run), .acquire (acquire),
        .preset_word (preset_word), .kp (kp), .ki (ki), .negative (negative), .magnitude (magnitude),
        .word_next (word_next)
    );

    // the word the DCO side takes on each edge
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            word <= 15'h4000;
        else
            word <= word_next;

    xwatch #(.WIDTH(15), .NAME("filter word")) watch (.clk(clk), .armed(1'b1), .value(word));

    always #10 clk = ~clk;

    localparam longint TOP = (longint'(128) << 16) - 1;

    // integer model of u and I, in 2^-16 LSB; the gains act from the edge
    // after they are written
    longint model_integ;
    longint model_word;
    logic [7:0] kp_applied = 8'd11;
    logic [7:0] ki_applied = 8'd1;

    function automatic longint clip(input longint value);
        if (value < 0)
            return 0;
        if (value > TOP)
            return TOP;
        return value;
    endfunction

    task automatic step(input int c);
        longint p_step;
        longint i_step;
        negative = c < 0;
        magnitude = 4'(c < 0 ? -c : c);
        @(posedge clk);
        p_step = longint'(kp_applied) * (acquire ? 2048 : 512);
        i_step = longint'(ki_applied) * (acquire ? 16 : 1);
        kp_applied = kp;
        ki_applied = ki;
        if (preset) begin
            model_integ = longint'(preset_word) << 8;
            model_word = preset_word;
        end else if (run) begin
            model_word = clip(model_integ - p_step * c) >> 8;
            model_integ = clip(model_integ - i_step * c);
        end else begin
            model_word = model_integ >> 8;
        end
        #1;
    endtask

    task automatic load(input logic [14:0] value);
        preset_word = value;
        preset = 1'b1;
        run = 1'b0;
        step(0);
        preset = 1'b0;
        run = 1'b1;
    endtask

    initial begin
        longint start;
        logic [14:0] held_word;

        #1 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        @(negedge clk);

        begin_case("filter: reset loads the preset word");
        check(word == 15'h4000 && dut.integ == 23'h400000, $sformatf("word %h integ %h", word, dut.integ));
        end_case();

        begin_case("filter: +1 and -1 at the smallest Ki cancel exactly");
        kp = 8'd0;
        ki = 8'd1;
        load(15'h4000);
        step(0);
        start = dut.integ;
        step(1);
        check(dut.integ == start - 1, $sformatf("c=+1 moved integ by %0d, want -1", longint'(dut.integ) - start));
        step(-1);
        check(dut.integ == start, $sformatf("c=-1 left integ %0d off", longint'(dut.integ) - start));
        step(-1);
        check(dut.integ == start + 1, $sformatf("c=-1 moved integ by %0d, want +1", longint'(dut.integ) - start));
        step(1);
        check(dut.integ == start, "c=+1 did not undo c=-1");
        for (int k = 0; k < 1000; k++)
            step(k % 2 ? 1 : -1);
        check(dut.integ == start, $sformatf("1000 alternating codes drifted by %0d", longint'(dut.integ) - start));
        acquire = 1'b1;
        step(1);
        check(dut.integ == start - 16, "acquisition gear step at c=+1 is not 16");
        step(-1);
        check(dut.integ == start, "acquisition gear steps do not cancel");
        acquire = 1'b0;
        end_case();

        begin_case("filter: a gear change leaves no step in the word");
        kp = 8'd11;
        ki = 8'd141;
        load(15'h3F80);
        step(0);
        repeat (5) step(3);
        step(0);
        held_word = word;
        start = dut.integ;
        acquire = 1'b1;
        step(0);
        check(word == held_word && dut.integ == start, $sformatf("to high gear: word %h -> %h", held_word, word));
        acquire = 1'b0;
        step(0);
        check(word == held_word && dut.integ == start, $sformatf("to nominal: word %h -> %h", held_word, word));
        acquire = 1'b1;
        step(-2);
        acquire = 1'b0;
        start = dut.integ;
        step(0);
        check(dut.integ == start, "integrator rescaled by the gear");
        end_case();

        begin_case("filter: u = I - Kp c and I = I - Ki c against the model");
        model_integ = dut.integ;
        for (int k = 0; k < 20000; k++) begin
            if (k % 2000 == 0) begin
                kp = 8'($urandom);
                ki = 8'($urandom);
                acquire = $urandom % 3 == 0;
            end
            if (k % 5000 == 0)
                load(15'($urandom));
            step(int'($urandom % 17) - 8);
            check(word == model_word[14:0] && dut.integ == model_integ,
                  $sformatf("word %h integ %h, model %h %h", word, dut.integ, model_word, model_integ));
        end
        end_case();

        begin_case("filter: clips at both ends of the fine range");
        kp = 8'd255;
        ki = 8'd255;
        acquire = 1'b1;
        load(15'h7F00);
        step(0);
        repeat (400) step(-8);
        check(dut.integ == TOP && word == 15'h7FFF, $sformatf("top: integ %h word %h", dut.integ, word));
        load(15'h0100);
        repeat (400) step(8);
        check(dut.integ == 0 && word == 15'h0000, $sformatf("bottom: integ %h word %h", dut.integ, word));
        end_case();

        begin_case("filter: hold keeps the integrator and drops the proportional term");
        acquire = 1'b0;
        load(15'h4000);
        step(-4);
        start = dut.integ;
        run = 1'b0;
        step(7);
        check(dut.integ == start && word == start[22:8], "hold moved the integrator");
        end_case();

        finish_bench("tb_filter");
    end

endmodule
