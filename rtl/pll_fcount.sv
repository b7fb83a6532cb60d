`timescale 1ns/1ps
// Free-running fclk counter, Gray-coded into the reference domain
module pll_fcount #(
    parameter int WIDTH = 10
) (
    input  logic             fclk,
    input  logic             fclk_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    // Gray register follows the binary count one cycle behind, so only one
    // of its bits changes on any fclk edge
    always_ff @(posedge fclk or negedge fclk_rst_n) begin
        if (!fclk_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= binary ^ (binary >> 1);
        end
    end

    pll_sync #(.WIDTH(WIDTH)) gray_capture (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (gray),
        .q     (gray_sync)
    );

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
        gray_to_binary = value;
        for (int k = 1; k < WIDTH; k++)
            gray_to_binary = gray_to_binary ^ (value >> k);
    endfunction

    assign decoded = gray_to_binary(gray_sync);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
