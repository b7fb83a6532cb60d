`timescale 1ns/1fs
// Cold start around the behavioural plant, its time, and error 5
module tb_seq;

    `include "bench.svh"

    localparam logic [15:0] PRESET_CTRL = 16'h0000;
    localparam logic [15:0] PRESET_NDIV = 16'd24;
    localparam logic [15:0] PRESET_BAND = 16'd16;
    localparam logic [15:0] PRESET_GAIN = 16'h4E31;
    localparam logic [15:0] PRESET_FINE = 16'h4000;
    localparam logic [15:0] PRESET_LOAD = 16'h0000;

    `include "plant_harness.svh"

    int ORDER [12] = '{RESET, BIAS, BAND_SEARCH, LOAD_SELECT, FINE_FLL, ALIGN, ACQUIRE, GAIN_CAL,
                       REACQUIRE, STEP_CAL, LOCK_WAIT, LOCKED};

    // controls seen in each state
    bit ring_on [14];
    bit ring_off [14];
    bit divider_held [14];
    bit divider_free [14];
    bit gear_high [14];
    bit gear_nominal [14];
    bit modulus_test [14];
    bit modulus_set [14];

    task automatic clear_controls();
        for (int k = 0; k < 14; k++) begin
            ring_on[k] = 0;
            ring_off[k] = 0;
            divider_held[k] = 0;
            divider_free[k] = 0;
            gear_high[k] = 0;
            gear_nominal[k] = 0;
            modulus_test[k] = 0;
            modulus_set[k] = 0;
        end
    endtask

    always @(posedge ref_clk) begin
        #2;
        if (dco_en) ring_on[state()] = 1; else ring_off[state()] = 1;
        if (div_rst) divider_held[state()] = 1; else divider_free[state()] = 1;
        if (dut.gear_acquire) gear_high[state()] = 1; else gear_nominal[state()] = 1;
        if (s == 2'd3) modulus_test[state()] = 1; else modulus_set[state()] = 1;
    end

    function automatic int spent(input int from_state, input int to_state);
        return entered[to_state] - entered[from_state];
    endfunction

    initial begin
        int taken;
        bit in_order;
        int cold_start_cycles;

        reset_pulse();

        begin_case("seq: IDLE holds the ring off and the divider reset");
        repeat (5) @(posedge ref_clk);
        #1;
        check(state() == IDLE && dco_en == 1'b0 && div_rst == 1'b1 && lock == 1'b0, "IDLE outputs");
        end_case();

        begin_case("seq: cold start at N = 24 through every state in order, within the budget");
        clear_controls();
        start_and_wait(16'h0005, 3000, taken);
        cold_start_cycles = taken;
        in_order = 1'b1;
        for (int k = 1; k < 12; k++)
            in_order &= entered[ORDER[k]] > entered[ORDER[k - 1]] && entered[ORDER[k - 1]] > 0;
        $display("  RESET %0d, BIAS %0d, BAND_SEARCH %0d, LOAD_SELECT %0d, FINE_FLL %0d, ALIGN %0d, ACQUIRE %0d,",
                 spent(RESET, BIAS), spent(BIAS, BAND_SEARCH), spent(BAND_SEARCH, LOAD_SELECT),
                 spent(LOAD_SELECT, FINE_FLL), spent(FINE_FLL, ALIGN), spent(ALIGN, ACQUIRE),
                 spent(ACQUIRE, GAIN_CAL));
        $display("  GAIN_CAL %0d, REACQUIRE %0d, STEP_CAL %0d, LOCK_WAIT %0d cycles: LOCK %0.2f us after enable",
                 spent(GAIN_CAL, REACQUIRE), spent(REACQUIRE, STEP_CAL), spent(STEP_CAL, LOCK_WAIT),
                 spent(LOCK_WAIT, LOCKED), cold_start_cycles * 0.02);
        check(lock && error == 4'd0 && in_order, $sformatf("LOCK %b, error %0d, states in order %b", lock, error,
                                                           in_order));
        check(spent(RESET, BIAS) == 4 && spent(BIAS, BAND_SEARCH) == 100 && spent(ALIGN, ACQUIRE) == 2
              && spent(ACQUIRE, GAIN_CAL) >= 200, "RESET 4, BIAS 100, ALIGN 2 and ACQUIRE at least 200 cycles");
        check(cold_start_cycles * 20 <= 31400, $sformatf("cold start %0.2f us, over the 31.4 us planned",
                                                         cold_start_cycles * 0.02));
        check(skew_faults == 0 && bank_changes > 0, $sformatf("%0d band switches, %0d reached the DCO apart from fine",
                                                               bank_changes, skew_faults));
        end_case();

        begin_case("seq: ring, divider, gear and modulus in each state");
        check(ring_off[RESET] && !ring_on[RESET], "RESET holds the ring off");
        for (int k = 1; k < 12; k++)
            check(ring_on[ORDER[k]] && !ring_off[ORDER[k]], $sformatf("ring off in state %0d", ORDER[k]));
        foreach (ORDER[k])
            if (ORDER[k] == RESET || ORDER[k] == BIAS || ORDER[k] == BAND_SEARCH || ORDER[k] == FINE_FLL)
                check(divider_held[ORDER[k]] && !divider_free[ORDER[k]], $sformatf("divider free in %0d", ORDER[k]));
            else if (ORDER[k] == ALIGN)
                check(divider_held[ALIGN] && divider_free[ALIGN], "ALIGN releases the divider on its second edge");
            else
                check(divider_free[ORDER[k]] && !divider_held[ORDER[k]], $sformatf("divider held in %0d", ORDER[k]));
        check(modulus_test[LOAD_SELECT] && !modulus_set[LOAD_SELECT] && !modulus_test[LOCKED],
              "S = 3 in LOAD_SELECT only");
        check(gear_high[ACQUIRE] && !gear_nominal[ACQUIRE] && gear_high[REACQUIRE] && gear_high[STEP_CAL]
              && !gear_high[LOCK_WAIT] && !gear_high[GAIN_CAL], "acquisition gear in ACQUIRE, REACQUIRE and STEP_CAL only");
        end_case();

        begin_case("seq: STATUS after the cold start");
        begin
            logic [15:0] value;
            read_register(STATUS, value);
            check(value[0] && !value[1] && !value[2] && value[3] && value[7:4] == 4'd0
                  && value[12:8] == dut.band_now && value[13] == load_sel,
                  $sformatf("STATUS %h", value));
        end
        end_case();

        begin_case("seq: disable returns to IDLE from any state");
        foreach (ORDER[k]) begin
            write_register(CTRL, 16'h0000);
            repeat (2) @(posedge ref_clk);
            write_register(CTRL, 16'h0005);
            wait_state(ORDER[k], 3000, taken);
            repeat (3) @(posedge ref_clk);
            write_register(CTRL, 16'h0000);
            @(posedge ref_clk);
            #1;
            check(state() == IDLE && !lock && !dco_en && div_rst && !dut.cal_done,
                  $sformatf("from state %0d: state %0d", ORDER[k], state()));
        end
        end_case();

        begin_case("seq: cold starts at N = 16 and 20 and at a slow and a fast plant");
        for (int corner = 0; corner < 3; corner++) begin
            for (int n = 16; n <= 20; n += 4) begin
                plant.period_fast = corner == 0 ? 0.640 : (corner == 1 ? 0.76 : 0.52);
                plant.unit_delay = corner == 0 ? 0.0365 : (corner == 1 ? 0.042 : 0.029);
                write_register(CTRL, 16'h0000);
                write_register(NDIV, 16'(n));
                start_and_wait(16'h0005, 3000, taken);
                $display("  plant %0d, N = %0d: LOCK %0.2f us after enable, band %0d, STEP_CAL %0d cycles",
                         corner, n, taken * 0.02, dut.band_now, spent(STEP_CAL, LOCK_WAIT));
                check(lock && error == 4'd0 && taken * 20 < 40000,
                      $sformatf("plant %0d, N = %0d: LOCK %b, error %0d, %0.2f us", corner, n, lock, error,
                                taken * 0.02));
            end
        end
        plant.period_fast = 0.640;
        plant.unit_delay = 0.0365;
        end_case();

        begin_case("seq: no lock 5000 cycles after the enable gives error 5, and the loop keeps trying");
        write_register(CTRL, 16'h0000);
        write_register(NDIV, 16'd24);
        start_and_wait(16'h0005, 1, taken);
        wait_state(ACQUIRE, 3000, taken);
        // a TDC stuck at the late end from here on
        force q = 16'h0000;
        force late = 1'b1;
        taken = 0;
        while (error == 4'd0 && taken < 6000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        check(error == 4'd5 && cycle >= 4999 && cycle <= 5003, $sformatf("error %0d at cycle %0d after enable",
                                                                           error, cycle));
        repeat (10) @(posedge ref_clk);
        #1;
        check(state() == ACQUIRE && dut.sequencer.attempt == 13'd5000, "timer does not hold");
        release q;
        release late;
        end_case();

        begin_case("seq: manual mode gives error 5 5000 cycles after entering LOCK_WAIT");
        write_register(CTRL, 16'h0000);
        write_register(FINE, 16'h4000);
        force q = 16'h0000;
        force late = 1'b1;
        start_and_wait(16'h0003, 1, taken);
        check(state() == LOCK_WAIT, "manual start is not LOCK_WAIT");
        taken = 0;
        while (error == 4'd0 && taken < 6000) begin
            @(posedge ref_clk);
            #1;
            taken++;
        end
        check(error == 4'd5 && cycle >= 4999 && cycle <= 5003, $sformatf("error %0d at cycle %0d", error, cycle));
        release q;
        release late;
        end_case();

        finish_bench("tb_seq");
    end

endmodule
