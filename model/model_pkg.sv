`timescale 1ns/1fs
// Shared state of the model: parameters, die temperature, noise switches and seeded noise
package model_pkg;

    localparam real T_REF_NS = 20.0;

    // parameters, read once from the run's parameter file
    int unsigned first [string];
    int unsigned count [string];
    real         flat [$];
    bit          loaded = 1'b0;

    // die temperature, and a version number that moves whenever it does
    real temp_c = 27.0;
    int  temp_version = 0;
    real temp_lo = -40.0;
    real temp_hi = 125.0;

    // switches and stimulus the testbench sets
    bit  noise_on = 1'b0;
    real dco_offset_hz = 0.0;
    bit  divider_armed = 1'b0;
    bit  failed = 1'b0;
    int  log_file = 0;

    function automatic bit has(input string name);
        return first.exists(name);
    endfunction

    function automatic real value(input string name, input int index = 0);
        if (!first.exists(name))
            $fatal(1, "model parameter %s is absent", name);
        if (index < 0 || index >= int'(count[name]))
            $fatal(1, "model parameter %s has %0d values, index %0d asked", name, count[name], index);
        return flat[first[name] + index];
    endfunction

    // Each line is "name count value ...". A short or garbled file stops the run.
    task automatic load(input string path);
        int    file;
        int    got;
        int    values;
        real   number;
        string name;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the parameter file %s", path);
        forever begin
            got = $fscanf(file, "%s %d", name, values);
            if (got != 2)
                break;
            if (values < 1)
                $fatal(1, "parameter %s has no values in %s", name, path);
            first[name] = flat.size();
            count[name] = values;
            for (int k = 0; k < values; k++) begin
                if ($fscanf(file, "%g", number) != 1)
                    $fatal(1, "parameter %s is cut short in %s", name, path);
                flat.push_back(number);
            end
        end
        $fclose(file);
        if (flat.size() == 0)
            $fatal(1, "no parameters in %s", path);
        temp_lo = value("temps", 0);
        temp_hi = value("temps", 1);
        if (!(temp_hi > temp_lo))
            $fatal(1, "temperature ends %g and %g are not in order", temp_lo, temp_hi);
        loaded = 1'b1;
    endtask

    // linear in temperature between the two measured ends
    function automatic real at_temp(input string name, input int index = 0, input int stride = 1);
        real low;
        real high;
        low  = value(name, index);
        high = value(name, index + stride);
        return low + (high - low) * (temp_c - temp_lo) / (temp_hi - temp_lo);
    endfunction

    function automatic real interpolate(input real low, input real high);
        return low + (high - low) * (temp_c - temp_lo) / (temp_hi - temp_lo);
    endfunction

    task automatic set_temperature(input real celsius);
        temp_c = celsius;
        temp_version++;
    endtask

    // Seeded noise: one xorshift64* stream per source, so that turning one
    // source off leaves the others' sequences unchanged
    typedef enum int {
        STREAM_DCO_WHITE = 0,
        STREAM_DCO_FLICKER = 1,
        STREAM_REFERENCE = 2,
        STREAM_TDC = 3
    } stream_t;

    longint unsigned stream_state [4];
    bit              spare_valid [4];
    real             spare [4];

    function automatic longint unsigned splitmix(input longint unsigned x);
        longint unsigned z;
        z = x + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    task automatic seed_streams(input int seed);
        for (int k = 0; k < 4; k++) begin
            stream_state[k] = splitmix(longint'(seed) * 64'd1000003 + longint'(k) + 64'd1);
            if (stream_state[k] == 0)
                stream_state[k] = 64'd1;
            spare_valid[k] = 1'b0;
        end
    endtask

    function automatic real uniform(input stream_t stream);
        longint unsigned x;
        x = stream_state[stream];
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        stream_state[stream] = x;
        x = x * 64'h2545F4914F6CDD1D;
        return (real'(x >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss(input stream_t stream);
        real radius;
        real angle;
        if (spare_valid[stream]) begin
            spare_valid[stream] = 1'b0;
            return spare[stream];
        end
        radius = $sqrt(-2.0 * $ln(uniform(stream)));
        angle = 6.283185307179586 * uniform(stream);
        spare[stream] = radius * $sin(angle);
        spare_valid[stream] = 1'b1;
        return radius * $cos(angle);
    endfunction

    // assertion failures: one line in the log with time and values, then stop
    task automatic fail(input string check, input string detail);
        failed = 1'b1;
        $display("ASSERTION %s failed at %0.3f ns: %s", check, $realtime, detail);
        if (log_file != 0) begin
            $fdisplay(log_file, "assert %s %0.3f %s", check, $realtime, detail);
            $fflush(log_file);
        end
        $fatal(1, "model assertion %s failed", check);
    endtask

endpackage
