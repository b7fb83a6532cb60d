`timescale 1ns/1ps
// DCO words into the fclk domain, and a first-order sigma-delta on the fine
// fraction. The band and the fine word cross together, through a ring of four
// slots whose Gray-coded write pointer is synchronised into fclk, so a band
// switch and its fine jump reach the DCO on one fclk edge. A
// slot marked short goes out for one fclk period only, and the slot before it
// goes out again until the next one arrives. The modulator works in quarter
// LSBs on units of 1/4, 1/4 and 1/2 LSB: the fraction's top two bits pick a
// pair of adjacent levels, and a 6-bit accumulator on the rest toggles the
// one unit that separates them.
module pll_dither #(
    parameter logic [14:0] WORD_RESET = 15'h4000,
    parameter logic [4:0]  BAND_RESET = 5'd16
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic [14:0] word_next,
    input  logic [4:0]  band_next,
    input  logic        short_next,
    input  logic        fclk,
    input  logic        fclk_rst_n,
    output logic [6:0]  fine,
    output logic [2:0]  dith,
    output logic [6:0]  band_t,
    output logic [1:0]  band_m
);

    // The bank connects 31 - band capacitor units: two binary MSBs and seven
    // equal thermometer units, so the band code rises with frequency.
    function automatic logic [8:0] bank_code(input logic [4:0] band_code);
        logic [4:0] units;
        units = 5'd31 - band_code;
        bank_code[8:7] = units[4:3];
        for (int k = 0; k < 7; k++)
            bank_code[k] = k < int'(units[2:0]);
    endfunction

    function automatic logic [1:0] gray_next(input logic [1:0] pointer);
        case (pointer)
            2'b00:   gray_next = 2'b01;
            2'b01:   gray_next = 2'b11;
            2'b11:   gray_next = 2'b10;
            default: gray_next = 2'b00;
        endcase
    endfunction

    function automatic logic [1:0] gray_previous(input logic [1:0] pointer);
        case (pointer)
            2'b01:   gray_previous = 2'b00;
            2'b11:   gray_previous = 2'b01;
            2'b10:   gray_previous = 2'b11;
            default: gray_previous = 2'b10;
        endcase
    endfunction

    // reference side
    // A slot takes the filter's new word on the falling edge that updates the
    // integrator. It stays still for three reference cycles after the pointer
    // leaves it, which covers the synchroniser for any fclk above 50 MHz; a
    // single toggled register would be overwritten before a slow fclk read it.
    logic [20:0] slot [4];
    logic [1:0]  write_pointer;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            for (int k = 0; k < 4; k++)
                slot[k] <= {1'b0, BAND_RESET, WORD_RESET};
            write_pointer <= 2'b00;
        end else begin
            slot[gray_next(write_pointer)] <= {short_next, band_next, word_next};
            write_pointer <= gray_next(write_pointer);
        end
    end

    // pointer into fclk
    logic [1:0] read_pointer;
    logic [1:0] read_pointer_last;
    logic       arrived;

    pll_sync #(.WIDTH(2)) pointer_sync (
        .clk   (fclk),
        .rst_n (fclk_rst_n),
        .d     (write_pointer),
        .q     (read_pointer)
    );

    assign arrived = read_pointer != read_pointer_last;

    // modulator and bank
    // slot[read_pointer] is read across the clock boundary on purpose: it was
    // written at least one fclk period before its pointer arrived, and holds,
    // and so does the slot before it.
    logic [19:0] current;
    logic [1:0]  pair;
    logic [5:0]  accumulator;
    logic [6:0]  sum;
    logic        up;

    assign current = slot[(slot[read_pointer][20] && !arrived) ? gray_previous(read_pointer) : read_pointer][19:0];
    assign pair    = current[7:6];
    assign sum     = {1'b0, accumulator} + {1'b0, current[5:0]};
    assign up      = sum[6];

    // Levels 0..4 quarter LSBs as units {d2, d1, d0}: 000, 001, 011 or 100,
    // 101, 111. Level 2 is d0 + d1 below and d2 above, so that within every
    // pair a single quarter unit toggles and the half unit only steps when
    // the pair changes.
    always_ff @(posedge fclk or negedge fclk_rst_n) begin
        if (!fclk_rst_n) begin
            fine              <= WORD_RESET[14:8];
            {band_m, band_t}  <= bank_code(BAND_RESET);
            accumulator       <= '0;
            dith              <= 3'b000;
            read_pointer_last <= 2'b00;
        end else begin
            fine              <= current[14:8];
            {band_m, band_t}  <= bank_code(current[19:15]);
            accumulator       <= sum[5:0];
            dith              <= {pair[1], pair[0] & up, pair[0] | up};
            read_pointer_last <= read_pointer;
        end
    end

endmodule
