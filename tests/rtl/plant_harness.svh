// pll_ctrl around the behavioural plant, after the testbench's PRESET_* values

logic        ref_clk = 1'b0;
logic        rst_n = 1'b1;
logic        fclk;
logic        div_clk;
logic [15:0] q;
logic        late;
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

plant plant (
    .ref_clk (ref_clk), .band_t (band_t), .band_m (band_m), .fine (fine), .dith (dith),
    .load_sel (load_sel), .p (p), .s (s), .div_rst (div_rst), .dco_en (dco_en),
    .fclk (fclk), .div_clk (div_clk), .q (q), .late (late)
);

logic reset_seen = 1'b0;

always @(negedge rst_n)
    reset_seen = 1'b1;

xwatch #(.WIDTH(54), .NAME("pll_ctrl outputs")) watch (
    .clk (ref_clk), .armed (reset_seen),
    .value ({band_t, band_m, fine, dith, load_sel, p, s, div_rst, dco_en, lock, lol, reg_rdata,
             code_used, error})
);

// 50 MHz reference; ref_step delays the next rising edge once (ns)
real ref_step = 0.0;

initial begin
    #0.3;
    forever begin
        ref_clk = 1'b1;
        #10.0;
        ref_clk = 1'b0;
        #(10.0 + ref_step);
        ref_step = 0.0;
    end
end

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

localparam logic [3:0] CTRL = 4'd0;
localparam logic [3:0] NDIV = 4'd1;
localparam logic [3:0] BAND = 4'd2;
localparam logic [3:0] GAIN = 4'd3;
localparam logic [3:0] FINE = 4'd4;
localparam logic [3:0] LOAD = 4'd5;
localparam logic [3:0] STATUS = 4'd6;
localparam logic [3:0] SEQ = 4'd7;

function automatic int state();
    return int'(dut.sequencer.state);
endfunction

// first cycle of each state since the last clear, in reference cycles, and
// band moves, those after the calibrations with LOCK low counted apart
bit      show_states = 1'b1;
int      cycle = 0;
int      entered [14];
int      band_moves = 0;
int      band_moves_unlocked = 0;
int      last_state = -1;
logic [4:0] last_band;

task automatic clear_log();
    for (int k = 0; k < 14; k++)
        entered[k] = -1;
    band_moves = 0;
    band_moves_unlocked = 0;
endtask

initial clear_log();

always @(posedge ref_clk) begin
    #1;
    cycle++;
    if (state() != last_state) begin
        if (entered[state()] < 0)
            entered[state()] = cycle;
        if (show_states)
            $display("  %8.2f us: state %0d, band %0d, load %0d, fine %0d, gain %h, error %0d",
                     $realtime / 1000.0, state(), dut.band_now, load_sel, fine, {dut.ki, dut.kp}, error);
        last_state = state();
    end
    if (dut.band_now !== last_band && last_band !== 5'bx) begin
        band_moves++;
        if (dut.cal_done && !dut.lock)
            band_moves_unlocked++;
    end
    last_band = dut.band_now;
end

// A band switch with its fine jump must reach the DCO on one fclk edge: in
// STEP_CAL and LOCKED every bank change at the outputs comes with a fine
// change of at least 8 LSB on the same edge, and fine holds on the next edge
// unless the bank moves again with it
int         skew_faults = 0;
int         bank_changes = 0;
logic [8:0] shown_bank = 9'bx;
logic [6:0] shown_fine = 7'bx;
bit         after_change = 1'b0;

always @(posedge fclk) begin
    int jump;
    bit bank_moved;
    #0.01;
    jump = int'(fine) - int'(shown_fine);
    bank_moved = {band_m, band_t} !== shown_bank && shown_bank !== 9'bx;
    if (after_change && !bank_moved && (jump > 2 || jump < -2)) begin
        skew_faults++;
        if (skew_faults <= 5)
            $display("FAIL fine moved %0d LSB one fclk edge after a band switch at %0t", jump, $time);
    end
    after_change = 1'b0;
    if (bank_moved && (state() == STEP_CAL || state() == LOCKED)) begin
        bank_changes++;
        after_change = 1'b1;
        if (jump < 8 && jump > -8) begin
            skew_faults++;
            if (skew_faults <= 5)
                $display("FAIL band switch reached the DCO with a fine change of %0d LSB at %0t", jump, $time);
        end
    end
    shown_bank = {band_m, band_t};
    shown_fine = fine;
end

task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    value = reg_rdata;
endtask

task automatic reset_pulse();
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1;
endtask

// wait until a state or a limit in reference cycles; returns the cycles taken
task automatic wait_state(input int target, input int limit, output int taken);
    taken = 0;
    while (state() != target && taken < limit) begin
        @(posedge ref_clk);
        #1;
        taken++;
    end
endtask

// start the loop from a register write and wait for LOCK, HALT or a limit
task automatic start_and_wait(input logic [15:0] ctrl, input int limit, output int taken);
    write_register(CTRL, 16'h0000);
    repeat (2) @(posedge ref_clk);
    clear_log();
    cycle = 0;
    write_register(CTRL, ctrl);
    taken = 0;
    while (!lock && state() != HALT && taken < limit) begin
        @(posedge ref_clk);
        #1;
        taken++;
    end
    @(posedge ref_clk);
    #2;
endtask
