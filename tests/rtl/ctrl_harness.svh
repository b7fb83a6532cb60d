// pll_ctrl with clocks, register access and TDC stimulus. The including
// testbench defines the PRESET_* register reset values first.

logic        ref_clk = 1'b0;
logic        fclk = 1'b0;
logic        div_clk = 1'b0;
logic        rst_n = 1'b1;
logic [15:0] q = 16'h00FF;
logic        late = 1'b0;
logic [6:0]  band_t;
logic [1:0]  band_m;
logic [6:0]  fine;
logic [2:0]  dith;
logic        load_sel;
logic [2:0]  p;
logic [1:0]  s;
logic        div_rst;
logic        dco_en;
logic        lock;
logic        lol;
logic [3:0]  reg_addr = '0;
logic [15:0] reg_wdata = '0;
logic        reg_we = 1'b0;
logic [15:0] reg_rdata;
logic signed [4:0] code_used;
logic [3:0]  error;

pll_ctrl #(
    .CTRL_RESET (PRESET_CTRL),
    .NDIV_RESET (PRESET_NDIV),
    .BAND_RESET (PRESET_BAND),
    .GAIN_RESET (PRESET_GAIN),
    .FINE_RESET (PRESET_FINE),
    .LOAD_RESET (PRESET_LOAD)
) dut (
    .ref_clk (ref_clk), .fclk (fclk), .div_clk (div_clk), .rst_n (rst_n), .q (q), .late (late),
    .band_t (band_t), .band_m (band_m), .fine (fine), .dith (dith), .load_sel (load_sel),
    .p (p), .s (s), .div_rst (div_rst), .dco_en (dco_en), .lock (lock), .lol (lol),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata),
    .code_used (code_used), .error (error)
);

logic reset_seen = 1'b0;

always @(negedge rst_n)
    reset_seen = 1'b1;

xwatch #(.WIDTH(54), .NAME("pll_ctrl outputs")) watch (
    .clk (ref_clk), .armed (reset_seen),
    .value ({band_t, band_m, fine, dith, load_sel, p, s, div_rst, dco_en, lock, lol, reg_rdata,
             code_used, error})
);

// clocks: 50 MHz reference, fclk at N/8 of it unless a case sets another period
real fclk_period = 20.0 * 8.0 / real'(PRESET_NDIV);
bit  fclk_running = 1'b1;

always #10 ref_clk = ~ref_clk;

initial begin
    #1.234;
    forever begin
        #(fclk_period / 2.0);
        if (fclk_running)
            fclk = ~fclk;
    end
end

// Every task starts and ends 1 ns after a rising edge of ref_clk
// Reset, then wait out the synchroniser's release
task automatic reset_pulse();
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1;
endtask

// present a code, and wait for the edge that uses it
task automatic feed(input int code);
    {late, q} = tdc_pattern(code);
    @(posedge ref_clk);
    #1;
endtask

task automatic wait_cycles(input int cycles);
    repeat (cycles) begin
        @(posedge ref_clk);
        #1;
    end
endtask

task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(posedge ref_clk);
    #1;
    reg_we = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    reg_addr = address;
    #0.5;
    value = reg_rdata;
endtask

// LOCK rises only on an edge whose code and the 63 before it are within +-1
int  code_history [64];
int  history_fill = 0;
bit  lock_before = 1'b0;
int  lock_rises = 0;

always @(posedge ref_clk) begin
    #0.5;
    for (int k = 63; k > 0; k--)
        code_history[k] = code_history[k-1];
    code_history[0] = code_used;
    if (history_fill < 64)
        history_fill++;
    if (lock === 1'b1 && !lock_before) begin
        bit all_good;
        all_good = history_fill == 64;
        lock_rises++;
        for (int k = 0; k < 64; k++)
            all_good &= code_good(code_history[k]);
        if (!all_good)
            $display("FAIL LOCK rose without 64 good codes at %0t (code %0d)", $time, code_used);
    end
    lock_before = lock === 1'b1;
end

localparam logic [3:0] CTRL = 4'd0;
localparam logic [3:0] NDIV = 4'd1;
localparam logic [3:0] BAND = 4'd2;
localparam logic [3:0] GAIN = 4'd3;
localparam logic [3:0] FINE = 4'd4;
localparam logic [3:0] LOAD = 4'd5;
localparam logic [3:0] STATUS = 4'd6;
localparam logic [3:0] SEQ = 4'd7;

// sequencer states, as encoded in pll_seq
localparam int IDLE = 0;
localparam int RESET = 1;
localparam int BIAS = 2;
localparam int BAND_SEARCH = 3;
localparam int LOAD_SELECT = 4;
localparam int FINE_FLL = 5;
localparam int ALIGN = 6;
localparam int ACQUIRE = 7;
localparam int GAIN_CAL = 8;
localparam int REACQUIRE = 9;
localparam int STEP_CAL = 10;
localparam int LOCK_WAIT = 11;
localparam int LOCKED = 12;
localparam int HALT = 13;

function automatic int state();
    return int'(dut.sequencer.state);
endfunction
