`timescale 1ns/1ps
// TDC thermometer to signed code. Zero error sits mid-line, so the code is
// the count of taps the divider edge has passed, less eight. Beyond the line
// the early/late arbiter gives the sign, and a line that shows the divider
// pulse's falling edge (q[0] low, q[15] high) is read the same way because
// its popcount no longer measures the rising edge.
module tdc_decode (
    input  logic [15:0]       q,
    input  logic              late,
    output logic signed [4:0] code,
    output logic              saturated
);

    function automatic logic [4:0] popcount(input logic [15:0] bits);
        popcount = '0;
        for (int k = 0; k < 16; k++)
            popcount = popcount + 5'(bits[k]);
    endfunction

    logic [4:0] ones;

    assign ones = popcount(q);
    assign saturated = ones == 5'd0 || ones == 5'd16 || (!q[0] && q[15]);
    assign code = saturated ? (late ? -5'sd8 : 5'sd8) : $signed(ones - 5'd8);

endmodule
