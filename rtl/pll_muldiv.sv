`timescale 1ns/1ps
// Serial multiplier and divider, one bit a cycle, shared by the calibrations
// (they never run together). In `bits` cycles a product gives
// (a b[15:0] + b[31:16]) 2^(16 - bits) for b[15:0] below 2^bits, and a
// quotient gives b / (a 2^(16 - bits)), in one more cycle rounded to the
// nearest, saturating to 16'hFFFF when b[31:16] is not below a. A chained
// divide takes the last product as its dividend, so a product over k bits
// feeds a quotient over k bits.
module pll_muldiv (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        divide,
    input  logic        chain,
    input  logic        round,
    input  logic [4:0]  bits,
    input  logic [15:0] a,
    input  logic [31:0] b,
    output logic        done,
    output logic [31:0] result
);

    logic        busy;
    logic [15:0] operand;
    logic [15:0] high;
    logic [15:0] low;
    logic [4:0]  count;
    logic [4:0]  last;
    logic        dividing;
    logic        rounding;
    logic        overflow;

    // one adder: high + a for a product, {high, next bit} - a for a quotient
    logic [16:0] addend;
    logic [17:0] sum;
    logic        fits;

    assign addend = dividing ? {high, low[15] && count != last} : {1'b0, high};
    assign sum    = dividing ? {1'b0, addend} + {1'b0, ~{1'b0, operand}} + 18'd1
                             : {1'b0, addend} + (low[0] ? {2'b00, operand} : 18'd0);
    assign fits   = sum[17];

    assign result = {high, low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            operand  <= '0;
            high     <= '0;
            low      <= '0;
            count    <= '0;
            last     <= '0;
            dividing <= 1'b0;
            rounding <= 1'b0;
            overflow <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                operand  <= a;
                dividing <= divide;
                rounding <= divide && round;
                count    <= '0;
                last     <= bits;
                busy     <= 1'b1;
                if (!chain) begin
                    high <= b[31:16];
                    low  <= b[15:0];
                end
                overflow <= divide && (chain ? high : b[31:16]) >= a;
            end else if (busy) begin
                count <= count + 5'd1;
                if (count == last) begin
                    // the bit below the quotient: a remainder of at least a/2
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (overflow || (fits && low == 16'hFFFF))
                        low <= 16'hFFFF;
                    else if (fits)
                        low <= low + 16'd1;
                end else if (dividing) begin
                    high <= fits ? sum[15:0] : addend[15:0];
                    low  <= {low[14:0], fits};
                    if (count == last - 5'd1 && !rounding) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (overflow)
                            low <= 16'hFFFF;
                    end
                end else begin
                    high <= sum[16:1];
                    low  <= {sum[0], low[15:1]};
                    if (count == last - 5'd1) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
