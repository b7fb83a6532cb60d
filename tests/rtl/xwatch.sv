`timescale 1ns/1ps
// Fails a testbench when a watched vector shows X or Z on a clock edge
module xwatch #(
    parameter int WIDTH = 1,
    parameter string NAME = "outputs"
) (
    input logic             clk,
    input logic             armed,
    input logic [WIDTH-1:0] value
);

    int unknowns = 0;

    always @(posedge clk) begin
        if (armed && $isunknown(value)) begin
            unknowns++;
            if (unknowns <= 5)
                $display("FAIL %s unknown: %b at %0t", NAME, value, $time);
        end
    end

endmodule
