`timescale 1ns/1fs
// Automatic start-up sequence and error 5
module tb_seq;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd20;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h8D0B;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "ctrl_harness.svh"

    // cycles spent in each state from the enable write, and control levels seen
    int  cycles_in [7];
    bit  ring_on_in [7];
    bit  ring_off_in [7];
    bit  divider_held_in [7];
    bit  divider_free_in [7];
    int  release_edge;
    int  ring_edge;

    task automatic clear_record();
        for (int k = 0; k < 7; k++) begin
            cycles_in[k] = 0;
            ring_on_in[k] = 0;
            ring_off_in[k] = 0;
            divider_held_in[k] = 0;
            divider_free_in[k] = 0;
        end
        release_edge = -1;
        ring_edge = -1;
    endtask

    // step one cycle with a code, recording the state the edge left
    task automatic step_record(input int code, input int cycle);
        bit held;
        bit ring;
        held = div_rst;
        ring = dco_en;
        feed(code);
        cycles_in[state()]++;
        if (dco_en) ring_on_in[state()] = 1; else ring_off_in[state()] = 1;
        if (div_rst) divider_held_in[state()] = 1; else divider_free_in[state()] = 1;
        if (held && !div_rst && release_edge < 0)
            release_edge = cycle;
        if (!ring && dco_en && ring_edge < 0)
            ring_edge = cycle;
    endtask

    initial begin
        int cycle;
        int acquire_entry;
        longint integ_before;
        int word_before;

        @(posedge ref_clk);
        #1;
        reset_pulse();

        begin_case("seq: IDLE holds the ring off and the divider reset");
        wait_cycles(5);
        check(state() == IDLE && dco_en == 1'b0 && div_rst == 1'b1 && lock == 1'b0, "IDLE outputs");
        end_case();

        begin_case("seq: RESET, BIAS, ALIGN, ACQUIRE, LOCK_WAIT, LOCKED in order and on time");
        clear_record();
        write_register(CTRL, 16'h0001);
        cycle = 1;
        while (state() != ACQUIRE && cycle < 200) begin
            step_record(-8, cycle);
            cycle++;
        end
        acquire_entry = cycle - 1;
        $display("  RESET %0d, BIAS %0d, ALIGN %0d cycles; ring on at edge %0d, divider released at edge %0d",
                 cycles_in[RESET], cycles_in[BIAS], cycles_in[ALIGN], ring_edge, release_edge);
        check(cycles_in[RESET] == 4 && ring_off_in[RESET] && !ring_on_in[RESET], "RESET: 4 cycles, ring off");
        check(cycles_in[BIAS] == 100 && ring_on_in[BIAS] && !ring_off_in[BIAS] && !divider_free_in[BIAS],
              "BIAS: 100 cycles, ring on, divider held");
        check(cycles_in[ALIGN] == 2 && divider_held_in[ALIGN] && divider_free_in[ALIGN],
              "ALIGN: 2 cycles, divider released on the second edge");
        check(ring_edge == 5 && release_edge == 106, "edges of ring start and divider release");
        check(state() == ACQUIRE && div_rst == 1'b0 && dco_en == 1'b1, "ACQUIRE outputs");
        end_case();

        begin_case("seq: ACQUIRE runs the x4 / x16 gear");
        integ_before = dut.filter.integ;
        feed(1);
        check(longint'(dut.filter.integ) == integ_before - 16 * 141,
              $sformatf("integrator step %0d, want %0d", longint'(dut.filter.integ) - integ_before, -16 * 141));
        check(int'(dut.dither.slot[dut.dither.write_pointer]) == int'((integ_before - 4 * 11 * 512) >> 8),
              $sformatf("word %h, want the x4 proportional term", dut.dither.slot[dut.dither.write_pointer]));
        feed(-1);
        check(longint'(dut.filter.integ) == integ_before, "acquisition steps do not cancel");
        end_case();

        begin_case("seq: 16 codes within +-2 end ACQUIRE; a saturated one restarts the count");
        feed(-8);
        for (int k = 0; k < 15; k++)
            feed(k % 2 ? 2 : -2);
        feed(8);
        check(state() == ACQUIRE, "left ACQUIRE on a saturated code");
        for (int k = 0; k < 15; k++)
            feed(0);
        check(state() == ACQUIRE, "left ACQUIRE after 15 codes");
        feed(1);
        check(state() == LOCK_WAIT, "not in LOCK_WAIT after 16 codes");
        integ_before = dut.filter.integ;
        feed(2);
        check(longint'(dut.filter.integ) == integ_before - 2 * 141, "LOCK_WAIT is not at the nominal gear");
        end_case();

        begin_case("seq: 64 good codes give LOCKED, LOCK and a clear busy bit");
        for (int k = 0; k < 63; k++)
            feed(0);
        check(lock == 1'b0, "LOCK early");
        feed(0);
        begin
            logic [15:0] value;
            read_register(STATUS, value);
            check(lock == 1'b1 && state() == LOCKED && value[0] && !value[2] && value[7:4] == 0,
                  $sformatf("STATUS %h", value));
        end
        end_case();

        begin_case("seq: disable returns to IDLE");
        write_register(CTRL, 16'h0000);
        wait_cycles(1);
        check(state() == IDLE && lock == 1'b0 && dco_en == 1'b0 && div_rst == 1'b1, "not IDLE");
        end_case();

        begin_case("seq: no lock 5000 cycles after entering ACQUIRE gives error 5");
        write_register(CTRL, 16'h0001);
        cycle = 0;
        while (state() != ACQUIRE) begin
            feed(0);
            cycle++;
        end
        for (int k = 1; k <= 5000; k++) begin
            feed(k < 4000 ? 8 : 5);
            if (k < 5000)
                check(error == 4'd0, $sformatf("error %0d after %0d cycles", error, k));
            if (error != 4'd0)
                break;
        end
        check(error == 4'd5 && state() == ACQUIRE, $sformatf("error %0d at 5000 cycles", error));
        feed(8);
        check(dut.sequencer.attempt == 13'd5000, "timer does not hold");
        end_case();

        begin_case("seq: ACQUIRE and LOCK_WAIT share the 5000 cycles");
        write_register(CTRL, 16'h0000);
        write_register(CTRL, 16'h0001);
        while (state() != ACQUIRE)
            feed(0);
        for (int k = 1; k <= 5000; k++) begin
            if (state() == ACQUIRE)
                feed(0);
            else
                feed(k % 50 == 0 ? 3 : 0);
            if (error != 4'd0 || lock)
                break;
        end
        check(error == 4'd5 && state() == LOCK_WAIT, $sformatf("error %0d in state %0d", error, state()));
        end_case();

        begin_case("seq: manual mode gives error 5 5000 cycles after entering LOCK_WAIT");
        write_register(CTRL, 16'h0000);
        write_register(CTRL, 16'h0003);
        check(state() == IDLE, "left IDLE early");
        feed(4);
        check(state() == LOCK_WAIT, "manual start is not LOCK_WAIT");
        for (int k = 1; k <= 5000; k++) begin
            feed(4);
            if (k < 5000 && error != 4'd0) begin
                check(0, $sformatf("error %0d after %0d cycles", error, k));
                break;
            end
        end
        check(error == 4'd5, $sformatf("error %0d at 5000 cycles", error));
        end_case();

        finish_bench("tb_seq");
    end

endmodule
