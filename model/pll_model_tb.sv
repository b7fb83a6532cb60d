`timescale 1ns/1fs
// The PLL model: the real logic closed around the block models. The run is
// set by plusargs and writes one line a reference cycle to its log, with
// marks where each part of the run starts and ends.
module pll_model_tb;

    import model_pkg::*;

    localparam real T_NS = T_REF_NS;

    // register map of the logic
    localparam logic [3:0] REG_CTRL = 4'd0;
    localparam logic [3:0] REG_NDIV = 4'd1;
    localparam logic [3:0] REG_BAND = 4'd2;
    localparam logic [3:0] REG_GAIN = 4'd3;
    localparam logic [3:0] REG_FINE = 4'd4;
    localparam logic [3:0] REG_LOAD = 4'd5;

    localparam logic [15:0] CTRL_ENABLE = 16'h0001;
    localparam logic [15:0] CTRL_MANUAL = 16'h0002;
    localparam logic [15:0] CTRL_TRACK  = 16'h0004;

    // the loop
    logic        pad = 1'b0;
    logic        ref_clk;
    logic        dco_clk;
    logic        fclk;
    logic        div_clk;
    logic        rst_n = 1'b0;
    logic [15:0] q;
    logic        late;
    logic        tdc_hold = 1'b0;
    logic [6:0]  band_t;
    logic [1:0]  band_m;
    logic [6:0]  fine;
    logic [2:0]  dith;
    logic        load_sel;
    logic [2:0]  p;
    logic [1:0]  s;
    logic        div_rst;
    logic        dco_en;
    logic        lock;
    logic        lol;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic signed [4:0] code_used;
    logic [3:0]  error;

    refbuf_model refbuf (.pad(pad), .ref_clk(ref_clk));

    dco_model dco (
        .en(dco_en), .band_t(band_t), .band_m(band_m), .fine(fine), .dith(dith), .clk(dco_clk)
    );

    caldiv_model caldiv (.ck(dco_clk), .fclk(fclk));

    divider_model divider (
        .ck(dco_clk), .p(p), .s(s), .load_sel(load_sel), .div_rst(div_rst), .div_clk(div_clk)
    );

    tdc_model tdc (.stop(ref_clk), .start(div_clk), .hold(tdc_hold), .q(q), .late(late));

    pll_ctrl dut (.*);

    // TDC code as the logic decodes it, for the log and the checks
    int  code_now = 0;
    bit  saturated_now = 1'b0;

    function automatic int popcount(input logic [15:0] bits);
        int ones;
        ones = 0;
        for (int k = 0; k < 16; k++)
            ones += int'(bits[k]);
        return ones;
    endfunction

    // checks
    logic started = 1'b0;

    model_checks checks (
        .fclk(fclk), .dco_en(dco_en), .band_t(band_t), .band_m(band_m), .fine(fine), .lock(lock),
        .tdc_saturated(saturated_now), .started(started)
    );

    // The divider must stay inside its window wherever the loop runs on it;
    // band search, load select and the fine FLL count it outside on purpose.
    string state_name;

    function automatic bit divider_counted_only(input string name);
        return name inside {"IDLE", "RESET", "BIAS", "BAND_SEARCH", "LOAD_SELECT", "FINE_FLL", "HALT"};
    endfunction

    task automatic update_armed();
        state_name = dut.sequencer.state.name();
        divider_armed = dco_en === 1'b1 && div_rst === 1'b0 && !divider_counted_only(state_name);
    endtask

    always @(posedge ref_clk or div_rst or dco_en) begin
        #0.001;
        update_armed();
    end

    // reference
    real    ref_origin_ns = 2.0;
    longint ref_index = 0;
    real    ref_shift_ns = 0.0;
    bit     ref_running = 1'b1;
    real    pad_ns = 0.0;

    // phase modulation: tones at bins of a record of pm_record cycles
    int     pm_record = 0;
    longint pm_start = -1;
    real    pm_bin [$];
    real    pm_amplitude_ns [$];
    real    pm_phase [$];

    function automatic real modulation_ns(input longint index);
        real sum;
        sum = 0.0;
        if (pm_start < 0 || index < pm_start)
            return 0.0;
        for (int k = 0; k < pm_bin.size(); k++)
            sum += pm_amplitude_ns[k]
                 * $cos(6.283185307179586 * pm_bin[k] * real'(index - pm_start) / real'(pm_record) + pm_phase[k]);
        return sum;
    endfunction

    // temperature ramp, stepped at every reference edge
    real ramp_from = 0.0;
    real ramp_to = 0.0;
    real ramp_start_ns = 0.0;
    real ramp_length_ns = 0.0;
    bit  ramping = 1'b0;

    // An edge already waited for is dropped when the reference is held or
    // moved in the meantime (the epoch changes).
    int ref_epoch = 0;

    always begin
        real next_ns;
        int  epoch;
        if (!ref_running)
            wait (ref_running);
        epoch = ref_epoch;
        next_ns = ref_origin_ns + real'(ref_index) * T_NS + ref_shift_ns + modulation_ns(ref_index);
        if (next_ns < $realtime)
            fail("reference_order", $sformatf("reference edge %0d placed at %0.3f ns, in the past", ref_index, next_ns));
        #(next_ns - $realtime);
        if (ref_running && epoch == ref_epoch) begin
            if (ramping)
                set_temperature(ramp_from + (ramp_to - ramp_from)
                                * (($realtime - ramp_start_ns) / ramp_length_ns > 1.0 ? 1.0
                                   : ($realtime - ramp_start_ns) / ramp_length_ns));
            pad = 1'b1;
            pad_ns = $realtime;
            ref_index++;
            #(T_NS / 2.0);
            pad = 1'b0;
        end
    end

    // per-cycle log
    int  log_file_handle;
    int  cycle = 0;
    real div_rise_ns [3] = '{-1.0e9, -1.0e9, -1.0e9};
    bit  log_edges = 1'b0;

    // output edges into a file of their own, for the spur
    int  dco_file = 0;
    bit  log_dco = 1'b0;

    always @(posedge dco_clk)
        if (log_dco)
            $fdisplay(dco_file, "%0.6f", $realtime);

    always @(posedge div_clk) begin
        div_rise_ns[2] = div_rise_ns[1];
        div_rise_ns[1] = div_rise_ns[0];
        div_rise_ns[0] = $realtime;
        if (log_edges)
            $fdisplay(log_file_handle, "d %0.6f", $realtime);
    end

    always @(posedge ref_clk) begin
        real   stop_ns;
        real   pad_at;
        real   error_ps;
        real   best;
        bit    found;
        int    ones;
        stop_ns = $realtime;
        pad_at = pad_ns;
        if (log_edges)
            $fdisplay(log_file_handle, "r %0.6f", stop_ns);
        #(T_NS / 2.0 - 0.01);

        ones = popcount(q);
        saturated_now = ones == 0 || ones == 16 || (!q[0] && q[15]);
        code_now = saturated_now ? (late ? -8 : 8) : ones - 8;

        // nearest divider edge within half a period
        found = 1'b0;
        best = 0.0;
        for (int k = 0; k < 3; k++)
            if (div_rise_ns[k] - stop_ns < T_NS / 2.0 && stop_ns - div_rise_ns[k] < T_NS / 2.0
                    && (!found || (div_rise_ns[k] - stop_ns) ** 2 < best ** 2)) begin
                best = div_rise_ns[k] - stop_ns;
                found = 1'b1;
            end
        error_ps = best * 1.0e3;

        if (found)
            $fdisplay(log_file_handle, "c %0d %0.6f %0.6f %0.3f %0d %0d %0d %0d %0d %0d %0d %0d %s %0.3f",
                      cycle, pad_at, stop_ns, error_ps, code_now, lock, lol, error, dco.band_code(), load_sel,
                      fine, dith != 0, state_name, temp_c);
        else
            $fdisplay(log_file_handle, "c %0d %0.6f %0.6f nan %0d %0d %0d %0d %0d %0d %0d %0d %s %0.3f",
                      cycle, pad_at, stop_ns, code_now, lock, lol, error, dco.band_code(), load_sel,
                      fine, dith != 0, state_name, temp_c);
        cycle++;
    end

    task automatic mark(input string name);
        $fdisplay(log_file_handle, "mark %s %0d %0.4f", name, cycle, $realtime);
        $fflush(log_file_handle);
    endtask

    // register bus
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        if (address == REG_CTRL)
            started = data[0];
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    // gains as the filter uses them
    // Kp in units of 2^-9 LSB and Ki in 2^-15 LSB a code step
    function automatic real kp_lsb();
        return real'(dut.filter.kp) / 512.0;
    endfunction

    function automatic real ki_lsb();
        return real'(dut.filter.ki) / 32768.0;
    endfunction

    task automatic log_gains(input string when);
        $fdisplay(log_file_handle, "gain %s %0.6g %0.6g %0.6g %0.6g %0.6g %0.3f", when, kp_lsb(), ki_lsb(),
                  dco.slope_hz(real'(dut.filter.integ) / 65536.0), dco.frequency_hz,
                  at_temp("tdc.step_s"), temp_c);
    endtask

    // run
    string params_path;
    string log_path;
    string mode;
    string tones_path;
    string ramp_text;
    int    seed = 1;
    int    noise = 0;
    int    ndiv = 24;
    real   start_temp = 27.0;
    real   max_us = 2000.0;
    int    lock_limit = 5000;
    int    settle = 0;
    int    jitter = 0;
    int    pm_cycles = 0;
    real   ramp_us = 1000.0;
    real   gaincal_offset_hz = 0.0;
    real   kick_ns = 0.0;
    int    kick_wait = 0;
    int    tail = 0;
    int    band_reg = 16;
    int    load_reg = 0;
    int    gain_reg = 'h4E31;
    int    fine_reg = 'h4000;
    real   first_ns = 0.0;
    int    step_cycles = 10;
    int    ramp_first = 0;
    bit    has_ramp = 1'b0;
    real   offset_hz = 0.0;
    string dco_path;
    int    dco_cycles = 0;

    task automatic read_tones();
        int  file;
        real bin;
        real amplitude;
        real phase;
        file = $fopen(tones_path, "r");
        if (file == 0)
            $fatal(1, "cannot open the tone file %s", tones_path);
        while ($fscanf(file, "%g %g %g", bin, amplitude, phase) == 3) begin
            pm_bin.push_back(bin);
            pm_amplitude_ns.push_back(amplitude);
            pm_phase.push_back(phase);
        end
        $fclose(file);
        if (pm_bin.size() == 0)
            $fatal(1, "no tones in %s", tones_path);
    endtask

    // wait for LOCK or an error, counting reference cycles
    task automatic wait_lock(input int limit, output bit locked);
        locked = 1'b0;
        for (int k = 0; k < limit; k++) begin
            @(posedge ref_clk);
            #0.01;
            if (lock) begin
                locked = 1'b1;
                break;
            end
            // errors 5 and 7 leave the loop trying, the others end the start
            if (!(error inside {4'd0, 4'd5, 4'd7}))
                break;
        end
    endtask

    // automatic start through the register bus: disable, N, enable
    task automatic cold_start(output bit locked);
        write_register(REG_CTRL, 16'h0000);
        write_register(REG_NDIV, 16'(ndiv));
        mark("enable");
        write_register(REG_CTRL, CTRL_ENABLE | CTRL_TRACK);
        wait_lock(lock_limit, locked);
        if (locked) begin
            mark("lock");
            log_gains("lock");
        end else begin
            $fdisplay(log_file_handle, "mark no_lock %0d %0.4f error %0d", cycle, $realtime, error);
        end
    endtask

    // manual start with the band, load, gains and fine preset from plusargs
    task automatic manual_start(output bit locked);
        write_register(REG_CTRL, 16'h0000);
        write_register(REG_NDIV, 16'(ndiv));
        write_register(REG_BAND, 16'(band_reg));
        write_register(REG_LOAD, 16'(load_reg));
        write_register(REG_GAIN, 16'(gain_reg));
        write_register(REG_FINE, 16'(fine_reg));
        mark("enable");
        write_register(REG_CTRL, CTRL_ENABLE | CTRL_MANUAL);
        wait_lock(lock_limit, locked);
        if (locked) begin
            mark("lock");
            log_gains("lock");
        end else begin
            $fdisplay(log_file_handle, "mark no_lock %0d %0.4f error %0d", cycle, $realtime, error);
        end
    endtask

    // The step pair: the logic in LOCK_WAIT at its presets with the TDC held
    // at code 0, then the reference held low. A run with first_ns = 0 only
    // finds the divider's edges; the second places the reference against them.
    task automatic step_run();
        tdc_hold = 1'b1;
        write_register(REG_CTRL, 16'h0000);
        write_register(REG_NDIV, 16'(ndiv));
        write_register(REG_BAND, 16'(band_reg));
        write_register(REG_LOAD, 16'(load_reg));
        write_register(REG_GAIN, 16'(gain_reg));
        write_register(REG_FINE, 16'(fine_reg));
        write_register(REG_CTRL, CTRL_ENABLE | CTRL_MANUAL);
        @(posedge ref_clk);
        @(negedge pad);
        ref_running = 1'b0;
        ref_epoch++;
        mark("held");
        log_edges = 1'b1;
        if (first_ns == 0.0) begin
            #(6.0 * T_NS);
        end else begin
            if (first_ns < $realtime + T_NS)
                $fatal(1, "the first reference edge at %0.3f ns comes too soon", first_ns);
            ref_origin_ns = first_ns;
            ref_index = 0;
            ref_epoch++;
            ref_running = 1'b1;
            #(first_ns - $realtime - 1.0);
            tdc_hold = 1'b0;
            mark("step");
            wait_cycles(step_cycles + 1);
            #(T_NS / 2.0);
        end
    endtask

    // comma-separated temperatures, one leg of ramp_us between each
    task automatic temperature_ramp();
        real   leg [$];
        string rest;
        rest = ramp_text;
        while (rest.len() > 0) begin
            int comma;
            comma = -1;
            for (int k = 0; k < rest.len(); k++)
                if (rest[k] == ",") begin
                    comma = k;
                    break;
                end
            if (comma < 0) begin
                leg.push_back(rest.atoreal());
                rest = "";
            end else begin
                leg.push_back(rest.substr(0, comma - 1).atoreal());
                rest = rest.substr(comma + 1, rest.len() - 1);
            end
        end
        if (leg.size() < 2)
            $fatal(1, "a ramp needs two temperatures or more, got %s", ramp_text);
        mark("ramp");
        for (int k = 0; k + 1 < leg.size(); k++) begin
            ramp_from = leg[k];
            ramp_to = leg[k + 1];
            ramp_start_ns = $realtime;
            ramp_length_ns = ramp_us * 1.0e3;
            ramping = 1'b1;
            #(ramp_length_ns);
            ramping = 1'b0;
            set_temperature(ramp_to);
            $fdisplay(log_file_handle, "mark leg %0d %0.4f to %0.2f", cycle, $realtime, ramp_to);
        end
        mark("ramp_end");
    endtask

    // watchdog on simulated time
    initial begin
        #1;
        if (!$value$plusargs("max_us=%f", max_us))
            max_us = 2000.0;
        #(max_us * 1.0e3);
        $display("TIMEOUT at %0.3f us of simulated time", $realtime * 1.0e-3);
        if (log_file_handle != 0) begin
            $fdisplay(log_file_handle, "timeout %0.4f", $realtime);
            $fflush(log_file_handle);
        end
        $fatal(1, "simulated time limit reached");
    end

    initial begin
        bit locked;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "no +params= file");
        if (!$value$plusargs("log=%s", log_path))
            $fatal(1, "no +log= file");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode=");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("ndiv=%d", ndiv));
        void'($value$plusargs("temp=%f", start_temp));
        void'($value$plusargs("lock_limit=%d", lock_limit));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("jitter=%d", jitter));
        void'($value$plusargs("pm=%d", pm_cycles));
        void'($value$plusargs("pm_record=%d", pm_record));
        void'($value$plusargs("ramp_us=%f", ramp_us));
        void'($value$plusargs("gaincal_offset_hz=%f", gaincal_offset_hz));
        void'($value$plusargs("kick_ns=%f", kick_ns));
        void'($value$plusargs("kick_wait=%d", kick_wait));
        void'($value$plusargs("tail=%d", tail));
        void'($value$plusargs("band=%d", band_reg));
        void'($value$plusargs("load=%d", load_reg));
        void'($value$plusargs("gain=%d", gain_reg));
        void'($value$plusargs("fine=%d", fine_reg));
        void'($value$plusargs("first_ns=%f", first_ns));
        void'($value$plusargs("step_cycles=%d", step_cycles));
        void'($value$plusargs("ramp_first=%d", ramp_first));
        void'($value$plusargs("dco_cycles=%d", dco_cycles));
        if ($value$plusargs("offset_hz=%f", offset_hz))
            dco_offset_hz = offset_hz;

        log_file_handle = $fopen(log_path, "w");
        if (log_file_handle == 0)
            $fatal(1, "cannot write the log %s", log_path);
        log_file = log_file_handle;

        load(params_path);
        seed_streams(seed);
        noise_on = noise != 0;
        set_temperature(start_temp);
        $fdisplay(log_file_handle, "run %s ndiv %0d seed %0d noise %0d temp %0.2f", mode, ndiv, seed, noise,
                  start_temp);

        // reset with the reference running
        wait_cycles(3);
        rst_n = 1'b1;
        mark("reset");
        wait_cycles(3);

        if (mode == "step") begin
            step_run();
            mark("end");
            $fdisplay(log_file_handle, "end");
            $fclose(log_file_handle);
            $finish;
        end

        if (mode == "auto")
            cold_start(locked);
        else if (mode == "manual")
            manual_start(locked);
        else
            $fatal(1, "unknown mode %s", mode);

        has_ramp = $value$plusargs("ramp=%s", ramp_text);
        if (locked && has_ramp && ramp_first)
            temperature_ramp();

        if (locked && settle > 0) begin
            mark("settle");
            wait_cycles(settle);
        end

        if (locked && dco_cycles > 0) begin
            if (!$value$plusargs("dco_edges=%s", dco_path))
                $fatal(1, "logging the output edges needs +dco_edges=");
            dco_file = $fopen(dco_path, "w");
            if (dco_file == 0)
                $fatal(1, "cannot write the edge file %s", dco_path);
            mark("dco_edges");
            // the integrator in 1/256 LSB, the word that the loop holds between codes
            $fdisplay(log_file_handle, "mark dco_word %0d %0.4f %0d", cycle, $realtime, (dut.integ + 128) >> 8);
            log_dco = 1'b1;
            wait_cycles(dco_cycles);
            log_dco = 1'b0;
            mark("dco_edges_end");
            $fdisplay(log_file_handle, "mark dco_word_end %0d %0.4f %0d", cycle, $realtime, (dut.integ + 128) >> 8);
            $fclose(dco_file);
        end

        if (locked && jitter > 0) begin
            mark("jitter");
            wait_cycles(jitter);
            mark("jitter_end");
        end

        if (locked && pm_cycles > 0) begin
            if (!$value$plusargs("tones=%s", tones_path))
                $fatal(1, "phase modulation needs +tones=");
            if (pm_record <= 0)
                $fatal(1, "phase modulation needs +pm_record=");
            read_tones();

            // the pad edge after this stop edge is the first one modulated
            @(posedge ref_clk);
            #0.01;
            pm_start = ref_index;
            @(posedge ref_clk);
            mark("pm");
            log_gains("pm");
            wait_cycles(pm_cycles);
            mark("pm_end");
            pm_start = -1;
        end

        if (locked && has_ramp && !ramp_first)
            temperature_ramp();

        if (locked && kick_ns != 0.0) begin
            mark("kick");
            ref_shift_ns = ref_shift_ns + kick_ns;
            wait (lol === 1'b1 || lock === 1'b0);
            mark("lost");
            wait_lock(kick_wait, locked);
            if (locked) begin
                mark("relock");
                log_gains("relock");
            end else begin
                $fdisplay(log_file_handle, "mark no_relock %0d %0.4f error %0d", cycle, $realtime, error);
            end
        end

        if (tail > 0) begin
            mark("tail");
            wait_cycles(tail);
        end

        mark("end");
        $fdisplay(log_file_handle, "end");
        $fclose(log_file_handle);
        $finish;
    end

    // a frequency offset on the DCO from the first cycle of GAIN_CAL, for the
    // case of a residual frequency error that the calibration must refuse
    initial begin
        #1;
        if ($value$plusargs("gaincal_offset_hz=%f", gaincal_offset_hz) && gaincal_offset_hz != 0.0) begin
            while (state_name != "GAIN_CAL") begin
                @(posedge ref_clk);
                #0.01;
            end
            dco_offset_hz = gaincal_offset_hz;
            mark("gaincal_offset");
        end
    end

endmodule
