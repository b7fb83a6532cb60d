// Shared checks and TDC stimulus for the logic testbenches

int failures = 0;
int checks = 0;
int case_failures = 0;
string case_name = "";

task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
endtask

task automatic end_case();
    if (case_failures == 0)
        $display("PASS %s", case_name);
    else
        $display("FAIL %s: %0d checks failed", case_name, case_failures);
endtask

task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
        failures++;
        case_failures++;
        $display("FAIL %s: %s at %0t", case_name, what, $time);
    end
endtask

task automatic finish_bench(input string bench);
    if (failures == 0)
        $display("PASS %s: %0d checks", bench, checks);
    else
        $display("FAIL %s: %0d of %0d checks failed", bench, failures, checks);
    $finish;
endtask

// q and late that decode to a code; 9 gives the falling-edge pattern
// (q[0] low, q[15] high) with popcount 8 and the divider early
function automatic logic [16:0] tdc_pattern(input int code);
    logic [15:0] taps;
    if (code >= 8)
        return {1'b0, 16'hFFFF};
    if (code <= -8)
        return {1'b1, 16'h0000};
    if (code == 9)
        return {1'b0, 16'hFF00};
    taps = 16'((32'd1 << (code + 8)) - 1);
    return {code < 0, taps};
endfunction

function automatic bit code_good(input int code);
    return code >= -1 && code <= 1;
endfunction
