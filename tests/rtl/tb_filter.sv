`timescale 1ns/1ps
// PI filter against an integer model
module tb_filter;

    `include "bench.svh"

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               preset = 1'b0;
    logic               run = 1'b0;
    logic               acquire = 1'b0;
    logic               freeze = 1'b0;
    logic [14:0]        preset_word = 15'h4000;
    logic signed [13:0] amount = '0;
    logic               jump = 1'b0;
    logic [7:0]         kp = 8'd49;
    logic [7:0]         ki = 8'd1;
    logic               negative = 1'b0;
    logic [3:0]         magnitude = '0;
    logic [14:0]        word;
    logic [14:0]        word_next;
    logic [22:0]        integ;

    pll_filter dut (
        .clk (clk), .rst_n (rst_n), .preset (preset), .run (run), .acquire (acquire), .freeze (freeze),
        .preset_word (preset_word), .amount (amount), .jump (jump),
        .kp (kp), .ki (ki), .negative (negative), .magnitude (magnitude),
        .word_next (word_next), .integ (integ)
    );

    // the word the slot takes on each falling edge
    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            word <= 15'h4000;
        else
            word <= word_next;

    xwatch #(.WIDTH(38), .NAME("filter word and integrator")) watch (
        .clk (clk), .armed (1'b1), .value ({word, integ}));

    always #10 clk = ~clk;

    localparam longint TOP = (longint'(128) << 16) - 1;

    // integer model of u and I, in 2^-16 LSB. The gains are registered on the
    // rising edge, so an update uses the values set before that edge.
    longint model_integ;
    longint model_word;
    logic [7:0] kp_applied = 8'd49;
    logic [7:0] ki_applied = 8'd1;

    always @(posedge clk) begin
        kp_applied <= kp;
        ki_applied <= ki;
    end

    function automatic longint clip(input longint value, input longint top);
        if (value < 0)
            return 0;
        if (value > top)
            return top;
        return value;
    endfunction

    function automatic longint floor_div(input longint value, input longint divisor);
        if (value >= 0)
            return value / divisor;
        return -((-value + divisor - 1) / divisor);
    endfunction

    // running means of the word (2^-12 LSB) and of the integrator's step
    // (2^-21 LSB), and the offset a freeze keeps over the integrator
    longint word_mean = longint'(16'h4000) * 16;
    longint slope_mean = 0;
    longint offset_frozen = 0;
    bit     frozen_before = 1'b0;

    // Apply a code and controls on the next falling edge, then update the
    // model. A frozen filter ignores the code.
    task automatic step(input int c);
        longint p_step;
        longint i_step;
        longint jumped;
        longint slope_frozen;
        longint offset_now;
        negative = c < 0;
        magnitude = 4'(c < 0 ? -c : c);
        @(negedge clk);
        p_step = longint'(kp_applied) * (acquire ? 2 : 1);
        i_step = longint'(ki_applied) * 2 * (acquire ? 4 : 1);
        jumped = model_integ + (jump ? longint'(amount) * 1024 : 0);
        if (preset) begin
            model_integ = longint'(preset_word) << 8;
            model_word = preset_word;
            word_mean = longint'(preset_word) * 16;
            slope_mean = 0;
        end else if (run && freeze) begin
            slope_frozen = floor_div(slope_mean + 16, 32);
            offset_now = frozen_before ? offset_frozen : word_mean + slope_frozen - (model_integ >> 4);
            offset_frozen = offset_now;
            model_word = clip(floor_div((model_integ >> 4) + offset_now + longint'(amount) * 64 + 8, 16), 32767);
            model_integ = clip(jumped + slope_frozen, TOP);
        end else if (run) begin
            model_word = clip(floor_div(floor_div(model_integ + longint'(amount) * 1024, 128) + 1 - p_step * c, 2),
                              32767);
            model_integ = clip(jumped - i_step * c, TOP);
            word_mean = word_mean + floor_div(16 * model_word - word_mean + 8, 16);
            slope_mean = slope_mean + floor_div(32 * (-i_step * c) - slope_mean + 16, 32);
        end else begin
            model_word = clip(((model_integ >> 7) + 1) / 2 + 4 * longint'(amount), 32767);
        end
        frozen_before = freeze && run;
        #1;
        jump = 1'b0;
        @(posedge clk);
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
        @(posedge clk);
        #1;

        begin_case("filter: reset loads the preset word");
        check(word == 15'h4000 && integ == 23'h400000, $sformatf("word %h integ %h", word, integ));
        end_case();

        begin_case("filter: +1 and -1 at the smallest Ki cancel exactly");
        kp = 8'd0;
        ki = 8'd1;
        load(15'h4000);
        step(0);
        start = integ;
        step(1);
        check(integ == start - 2, $sformatf("c=+1 moved integ by %0d, want -2", longint'(integ) - start));
        step(-1);
        check(integ == start, $sformatf("c=-1 left integ %0d off", longint'(integ) - start));
        step(-1);
        check(integ == start + 2, $sformatf("c=-1 moved integ by %0d, want +2", longint'(integ) - start));
        step(1);
        check(integ == start, "c=+1 did not undo c=-1");
        for (int k = 0; k < 1000; k++)
            step(k % 2 ? 1 : -1);
        check(integ == start, $sformatf("1000 alternating codes drifted by %0d", longint'(integ) - start));
        acquire = 1'b1;
        step(1);
        check(integ == start - 8, "acquisition gear step at c=+1 is not 4 Ki");
        step(-1);
        check(integ == start, "acquisition gear steps do not cancel");
        acquire = 1'b0;
        end_case();

        begin_case("filter: a gear change leaves no step in the word");
        kp = 8'd49;
        ki = 8'd78;
        load(15'h3F80);
        step(0);
        repeat (5) step(3);
        step(0);
        held_word = word;
        start = integ;
        acquire = 1'b1;
        step(0);
        check(word == held_word && integ == start, $sformatf("to high gear: word %h -> %h", held_word, word));
        acquire = 1'b0;
        step(0);
        check(word == held_word && integ == start, $sformatf("to nominal: word %h -> %h", held_word, word));
        acquire = 1'b1;
        step(-2);
        acquire = 1'b0;
        start = integ;
        step(0);
        check(integ == start, "integrator rescaled by the gear");
        end_case();

        begin_case("filter: Kp and the gear in the word, rounded to the nearest 1/256 LSB");
        kp = 8'd49;
        ki = 8'd0;
        load(15'h4000);
        step(0);
        step(1);
        check(word == 15'h4000 - 15'd24, $sformatf("c=+1: word %h, want 64 - 49/512 rounded up (%h)", word,
                                                 15'h4000 - 15'd24));
        acquire = 1'b1;
        step(-3);
        check(word == 15'h4000 + 15'd147, $sformatf("c=-3 at x2: word %h, want 64 + 294/512 (%h)", word,
                                                  15'h4000 + 15'd147));
        acquire = 1'b0;
        end_case();

        begin_case("filter: u = I + A - Kp c and I = I + J - Ki c against the model");
        model_integ = integ;
        for (int k = 0; k < 20000; k++) begin
            if (k % 2000 == 0) begin
                kp = 8'($urandom);
                ki = 8'($urandom);
                acquire = $urandom % 3 == 0;
            end
            if (k % 5000 == 0)
                load(15'($urandom));
            if ($urandom % 50 == 0) begin
                jump = $urandom % 2 == 0;
                amount = 14'($urandom % 8192) - 14'sd4096;
            end
            step(int'($urandom % 17) - 8);
            check(word == model_word[14:0] && integ == model_integ,
                  $sformatf("word %h integ %h, model %h %h", word, integ, model_word, model_integ));
        end
        end_case();

        begin_case("filter: a jump moves the word and the integrator in the same update");
        kp = 8'd49;
        ki = 8'd78;
        acquire = 1'b0;
        load(15'h4000);
        step(0);
        jump = 1'b1;
        amount = -14'sd2112;
        step(0);
        check(word == 15'h4000 - 15'd8448 && integ == 23'h400000 - 23'd2162688,
              $sformatf("jump of -33 LSB: word %h integ %h", word, integ));
        jump = 1'b1;
        amount = 14'sd2112;
        step(0);
        check(word == 15'h4000 && integ == 23'h400000, "jump back");
        amount = '0;
        step(0);
        check(word == 15'h4000 && integ == 23'h400000, "no amount, no change");
        end_case();

        begin_case("filter: clips at both ends of the fine range");
        kp = 8'd255;
        ki = 8'd255;
        acquire = 1'b1;
        load(15'h7F00);
        step(0);
        repeat (400) step(-8);
        check(integ == TOP && word == 15'h7FFF, $sformatf("top: integ %h word %h", integ, word));
        load(15'h0100);
        repeat (400) step(8);
        check(integ == 0 && word == 15'h0000, $sformatf("bottom: integ %h word %h", integ, word));
        end_case();

        begin_case("filter: hold keeps the integrator, drops Kp and adds the offset");
        acquire = 1'b0;
        load(15'h4000);
        step(-4);
        start = integ;
        run = 1'b0;
        step(7);
        check(integ == start && word == 15'((start + 128) >> 8), "hold moved the integrator");
        amount = -14'sd32;
        step(7);
        check(integ == start && word == 15'((start + 128) >> 8) - 15'd128, $sformatf("offset -1/2: word %h", word));
        amount = 14'sd32;
        step(-7);
        check(integ == start && word == 15'((start + 128) >> 8) + 15'd128, $sformatf("offset +1/2: word %h", word));
        amount = '0;
        end_case();

        // Codes alternating -1 and +1 leave no mean step, so a frozen
        // integrator stands nearly still and the word is the integrator's,
        // half way between the two live words 32/256 LSB either side
        begin_case("filter: frozen after alternating codes, the word stands at the mean of the wander");
        kp = 8'd64;
        ki = 8'd78;
        acquire = 1'b0;
        run = 1'b1;
        load(15'h4000);
        for (int k = 0; k < 100; k++)
            step(k % 2 ? 1 : -1);
        start = integ;
        freeze = 1'b1;
        repeat (50)
            step(int'($urandom % 17) - 8);
        check(longint'(integ) - start <= 200 && longint'(integ) - start >= -200
              && int'(word) - int'((start + 128) >> 8) <= 3 && int'(word) - int'((start + 128) >> 8) >= -3,
              $sformatf("integ %h word %h, integrator %h before", integ, word, start));
        freeze = 1'b0;
        end_case();

        // A steady code of -2 ramps the live word by 4 Ki a update; the frozen
        // word carries on along the same line, within a 1/256 LSB a step of
        // rounding and the mean's lag
        begin_case("filter: frozen after a steady code, the word and integrator carry on the ramp");
        kp = 8'd49;
        ki = 8'd78;
        load(15'h3000);
        repeat (300)
            step(-2);
        held_word = word;
        start = integ;
        freeze = 1'b1;
        for (int k = 1; k <= 40; k++) begin
            step(5);
            check(integ == start + k * 4 * 78,
                  $sformatf("update %0d: integ moved %0d, want %0d", k, longint'(integ) - start, k * 4 * 78));
            check(int'(word) - int'(held_word) - (k * 4 * 78 + 128) / 256 <= 2
                  && int'(word) - int'(held_word) - (k * 4 * 78 + 128) / 256 >= -2,
                  $sformatf("update %0d: word %h, %0d off the live ramp", k, word,
                            int'(word) - int'(held_word) - (k * 4 * 78 + 128) / 256));
        end
        freeze = 1'b0;
        end_case();

        begin_case("filter: frozen updates with offsets against the model");
        kp = 8'd49;
        ki = 8'd78;
        acquire = 1'b0;
        run = 1'b1;
        load(15'h4000);
        repeat (20)
            step(-3 - int'($urandom % 2));
        freeze = 1'b1;
        for (int k = 0; k < 2000; k++) begin
            if (k % 100 == 0)
                amount = 14'($urandom % 8192) - 14'sd4096;
            step(int'($urandom % 17) - 8);
            check(word == model_word[14:0] && integ == model_integ,
                  $sformatf("word %h integ %h, model %h %h", word, integ, model_word, model_integ));
            if (k % 400 == 200) begin
                freeze = 1'b0;
                amount = '0;
                repeat (1 + $urandom % 40)
                    step(int'($urandom % 9) - 4);
                freeze = 1'b1;
            end
        end
        freeze = 1'b0;
        amount = '0;
        end_case();

        finish_bench("tb_filter");
    end

endmodule
