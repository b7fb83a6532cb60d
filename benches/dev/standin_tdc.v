// Development stand-in: 16-stage flash TDC with the arbiter, divider pulse width included
`timescale 1ps/1fs

module standin_tdc #(
    parameter real STEP_PS = 28.0,
    parameter real PERIOD_PS = 20000.0
) (
    input wire stop,
    input wire start,
    output reg [15:0] q,
    output reg late
);
    real t_rise, t_fall, t_stop, passed, cleared;
    integer k, log;

    initial begin
        q = 16'h00ff;
        late = 1'b0;
        t_rise = -1.0e9;
        t_fall = -1.0e9;
        log = $fopen("tdc_phase.txt", "w");
    end

    always @(posedge start) t_rise = $realtime;
    always @(negedge start) t_fall = $realtime;

    // sample at the end of the replica line, as the flops do
    always @(posedge stop) begin
        t_stop = $realtime + 8.0 * STEP_PS;
        #(8.0 * STEP_PS);
        passed = (t_stop - t_rise) / STEP_PS;
        cleared = (t_fall > t_rise) ? (t_stop - t_fall) / STEP_PS : 0.0;
        for (k = 0; k < 16; k = k + 1)
            q[k] <= (passed > k) && !(cleared > k);
        $fwrite(log, "%0.3f %0.3f\n", t_stop - 8.0 * STEP_PS, t_rise - (t_stop - 8.0 * STEP_PS));
        $fflush(log);
        late <= !(t_rise > t_stop - 8.0 * STEP_PS - 0.5 * PERIOD_PS && t_rise <= t_stop - 8.0 * STEP_PS);
    end
endmodule
