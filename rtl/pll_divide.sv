`timescale 1ns/1ps
// Sequential unsigned divider, one quotient bit a cycle. The caller gives the
// quotient width; a quotient that does not fit, or a zero divisor, saturates
// to all ones of that width. Rounding is the caller's (add divisor/2).
module pll_divide (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] dividend,
    input  logic [15:0] divisor,
    input  logic [4:0]  bits,
    output logic        busy,
    output logic        done,
    output logic [15:0] quotient
);

    logic [31:0] remainder;
    logic [31:0] shifted;
    logic [14:0] result;
    logic        overflow;
    logic [4:0]  position;
    logic [4:0]  width;
    logic [32:0] trial;

    // The first trial is one place above the quotient, so a quotient that
    // does not fit shows up as a 1 there
    assign trial = {1'b0, remainder} - {1'b0, shifted};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            shifted   <= '0;
            result    <= '0;
            overflow  <= 1'b0;
            position  <= '0;
            width     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= dividend;
                shifted   <= 32'(divisor) << bits;
                result    <= '0;
                overflow  <= divisor == 16'd0;
                position  <= bits;
                width     <= bits;
                busy      <= 1'b1;
            end else if (busy) begin
                if (!trial[32])
                    remainder <= trial[31:0];
                if (position == width)
                    overflow <= overflow || !trial[32];
                else
                    result <= {result[13:0], !trial[32]};
                shifted <= shifted >> 1;
                if (position == 5'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (overflow || (position == width && !trial[32]))
                        quotient <= 16'((17'd1 << width) - 17'd1);
                    else
                        quotient <= {result[14:0], !trial[32]};
                end else begin
                    position <= position - 5'd1;
                end
            end
        end
    end

endmodule
