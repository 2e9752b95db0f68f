// Process calibration logic of the DAC.
// After reset we watch the synchronised process detector outputs c[1:0] while a 6-bit counter
// runs from 0 to 63, and we clear the counter whenever they move during its upper half. When the
// counter reaches 63 it stops, cal_done is asserted and the class is frozen until the next reset.
// In the slow and fast classes pulse_next flags the highest unary cell that turns on at the next
// edge, so that its calibration current is switched in together with the cell.

module ts_cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ref_ok,
    input  logic [1:0] c,
    input  logic [6:0] t_next,
    input  logic [6:0] t_now,
    output logic [6:0] pulse_next,
    output logic [1:0] class_code,
    output logic       cal_done,
    output logic       class_flag,
    output logic       slow,
    output logic       fast
);

    // reset synchroniser
    logic       reset_async_n;
    logic [1:0] reset_pipe;
    logic       run;

    assign reset_async_n = rst_n & ref_ok;

    always_ff @(posedge clk or negedge reset_async_n) begin
        if (!reset_async_n) reset_pipe <= 2'b00;
        else                reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign run = reset_pipe[1];

    // comparator synchronisers
    // c_held follows c_sync until cal_done and then keeps the class. These flops have no reset
    // because cal_done masks them and they hold valid data three cycles after the clock starts.
    logic [1:0] c_meta, c_sync, c_held;
    logic       changed;

    always_ff @(posedge clk) begin
        c_meta <= c;
        c_sync <= c_meta;
        if (!cal_done) c_held <= c_sync;
    end

    assign changed = c_sync != c_held;

    // settling counter
    // The counter is cleared synchronously, which needs a running clock during reset. cal_done
    // is gated with run so that the outputs fall back to typical as soon as reset is asserted.
    logic [5:0] count;

    assign cal_done = run & (&count);

    always_ff @(posedge clk) begin
        if (!run || (changed && count[5] && !cal_done)) count <= '0;
        else if (!cal_done)                             count <= count + 6'd1;
    end

    // class decode
    assign slow       = cal_done & ~c_held[1] & ~c_held[0];
    assign fast       = cal_done &  c_held[1] &  c_held[0];
    assign class_flag = cal_done &  c_held[1] & ~c_held[0];
    assign class_code = {fast, ~slow};

    // calibration pulse
    logic       active;
    logic [7:0] t_above;

    assign active  = slow | fast;
    assign t_above = {1'b0, t_next};

    always_comb begin
        for (int i = 0; i < 7; i++) begin
            pulse_next[i] = active & t_next[i] & ~t_above[i + 1] & ~t_now[i];
        end
    end

endmodule
