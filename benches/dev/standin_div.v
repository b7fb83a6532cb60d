// Development stand-in: N = 4P + S divider and the static /8
`timescale 1ps/1fs

module standin_div (
    input wire clk,
    input wire [2:0] p,
    input wire [1:0] s,
    input wire rst,
    output reg div_clk,
    output reg fclk
);
    integer count, ratio, width;
    reg [2:0] eighth;

    initial begin
        count = 0;
        div_clk = 1'b0;
        fclk = 1'b0;
        eighth = 3'd0;
    end

    // div_clk is high for one prescaler period, as the transistor counter's is
    always @(posedge clk) begin
        ratio = 4 * p + s;
        width = (s != 0) ? 5 : 4;
        if (rst) begin
            count = 0;
            div_clk <= 1'b0;
        end else begin
            count = (count + 1) % ratio;
            div_clk <= (count < width);
        end
        eighth <= eighth + 3'd1;
        fclk <= eighth[2];
    end
endmodule
