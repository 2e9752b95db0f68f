// Process calibration logic of the DAC.
// After reset we count 64 clock edges of the synchronised detector outputs c[1:0] and restart the
// count when they move in its second half, but at most twice, so cal_done rises at the latest
// 191 edges after the release. The class is the last held sample of c. cal_done then gates the
// clock off and holds the class, which selects with range2 the calibration step that pulse_next
// switches in with the highest unary cell turning on at the next edge.

module ts_cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ref_ok,
    input  logic [1:0] c,
    input  logic       range2,
    input  logic [6:0] t_next,
    input  logic [6:0] t_now_n,
    output logic [6:0] pulse_next,
    output logic [1:0] class_code,
    output logic       cal_done,
    output logic       class_flag,
    output logic [2:0] step,
    output logic       dirp,
    output logic       dirn
);

    // clock gate
    // Stopping the clock at cal_done holds the count and the class without an enable on any
    // register. The kit's latch-based gate is instantiated because synthesis would build it from
    // a latch and an and2 at a higher MOS count.
    logic gated_clk;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(~cal_done),
        .GCLK(gated_clk)
    );
`else
    logic clock_enable;

    always_latch begin
        if (!clk) clock_enable = ~cal_done;
    end

    assign gated_clk = clk & clock_enable;
`endif

    // reset synchroniser
    logic       reset_async_n;
    logic [1:0] reset_pipe;
    logic       run;

    assign reset_async_n = rst_n & ref_ok;

    always_ff @(posedge gated_clk or negedge reset_async_n) begin
        if (!reset_async_n) reset_pipe <= 2'b00;
        else                reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign run = reset_pipe[1];

    // comparator synchronisers
    // These flops have no reset. They hold valid data three cycles after the clock starts, and
    // reset keeps the clock running for at least two cycles before the count can start.
    logic [1:0] c_meta, c_sync, c_held;
    logic       changed;

    always_ff @(posedge gated_clk) begin
        c_meta <= c;
        c_sync <= c_meta;
        c_held <= c_sync;
    end

    assign changed = c_sync != c_held;

    // settling counter
    // The low five bits form a de Bruijn shift register (an LFSR with the zero state spliced in),
    // which steps through all 32 states from 0 and is back at 0 after 32 edges. That costs far
    // fewer gates than a binary increment. upper is set on the last state (10000), so it plays
    // the part of count[5], and cal_done is the last state with upper set, 63 edges after a clear.
    // The odd bits are kept inverted, which lets every stage take the clear in one nand2 or nor2.
    localparam logic [4:0] Inverted = 5'b01010;

    logic [4:0] low, low_stored;
    logic [1:0] restarts;
    logic       upper, zero, last, feedback, clear, restart;

    assign low      = low_stored ^ Inverted;
    assign zero     = low[3:0] == 4'b0000;
    assign last     = low[4] & zero;
    assign feedback = low[4] ^ (low[2] | zero);
    assign cal_done = run & upper & last;
    assign restart  = changed & upper & ~restarts[1];
    assign clear    = !run || restart;

    // The clear is synchronous and relies on the clock that reset keeps running.
    always_ff @(posedge gated_clk) begin
        if (clear) begin
            upper      <= 1'b0;
            low_stored <= Inverted;
        end else begin
            upper      <= upper | last;
            low_stored <= {low[3:0], feedback} ^ Inverted;
        end
    end

    // restart limit
    // restarts is a thermometer of the restarts so far. Bit 1 clears from bit 0 one edge later,
    // which is still within the two edges that reset keeps the count cleared.
    always_ff @(posedge gated_clk) begin
        restarts[0] <= run & (restarts[0] | restart);
        restarts[1] <= restarts[0] & (restarts[1] | restart);
    end

    // class decode
    logic slow, fast;

    assign slow       = cal_done & ~c_held[1] & ~c_held[0];
    assign fast       = cal_done &  c_held[1] &  c_held[0];
    assign class_flag = cal_done &  c_held[1] & ~c_held[0];
    assign class_code = {fast, ~slow};

    // calibration step
    // Each entry is {sign, size}: sign 1 steers the step into outn, which removes charge from
    // the update in which a unary cell turns on, and the size counts step units of the cells'
    // binary-weighted calibration sources. The flagged pattern is taken as typical.
    // Set from ramps with the step held off (make calibration-effect): in the 2 mA range the turn-on
    // update gains charge in every class, in the 1 mA range the typical and fast dies lose some.
    localparam logic [3:0] StepSlowLow     = 4'b0000;
    localparam logic [3:0] StepSlowHigh    = 4'b1101;
    localparam logic [3:0] StepTypicalLow  = 4'b0001;
    localparam logic [3:0] StepTypicalHigh = 4'b1011;
    localparam logic [3:0] StepFastLow     = 4'b0010;
    localparam logic [3:0] StepFastHigh    = 4'b1001;

    // Both ranges' entries are decoded from the held class, and range2 picks one in the last
    // stage, which keeps the path from the range2 pin short.
    logic [3:0] entry_low, entry_high;
    logic [4:0] out_low, out_high;

    always_comb begin
        if (slow)      {entry_high, entry_low} = {StepSlowHigh, StepSlowLow};
        else if (fast) {entry_high, entry_low} = {StepFastHigh, StepFastLow};
        else           {entry_high, entry_low} = {StepTypicalHigh, StepTypicalLow};
        if (!cal_done) {entry_high, entry_low} = 8'h00;
    end

    assign out_low  = {~entry_low[3] & (entry_low[2:0] != 3'b000), entry_low[3] & (entry_low[2:0] != 3'b000), entry_low[2:0]};
    assign out_high = {~entry_high[3] & (entry_high[2:0] != 3'b000), entry_high[3] & (entry_high[2:0] != 3'b000), entry_high[2:0]};
    assign {dirp, dirn, step} = range2 ? out_high : out_low;

    // calibration pulse
    // The pulse runs once cal_done is high and only where the table's step is not zero, since a
    // pulse with every step source off would toggle the steering pair's floating n-well (ncal).
    // dirp or dirn is exactly that condition. It is static after cal_done, so the path that must
    // meet the drivers' setup half a period after t_next moves gains no depth.
    logic       active;
    logic [7:0] t_above;

    assign active  = dirp | dirn;
    assign t_above = {1'b0, t_next};

    always_comb begin
        for (int i = 0; i < 7; i++) begin
            pulse_next[i] = active & t_next[i] & ~t_above[i + 1] & t_now_n[i];
        end
    end

endmodule
