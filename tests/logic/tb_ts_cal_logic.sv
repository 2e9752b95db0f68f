// Self-checking testbench of ts_cal_logic
`timescale 1ns / 1ps

module tb_ts_cal_logic;

    // cal_done rises on this rising edge after rst_n and ref_ok are both high
    localparam int DoneEdge = 65;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ref_ok = 1'b0;
    logic [1:0] c = 2'b01;
    logic [6:0] t_next = '0;
    logic [6:0] t_now = '0;
    logic [6:0] pulse_next;
    logic [1:0] class_code;
    logic       cal_done, class_flag, slow, fast;

    int failures = 0;
    int edges = 0;

    ts_cal_logic dut (.*);

    always #2.5 clk = ~clk;
    always @(posedge clk) edges++;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got !== want) begin
            failures++;
            $display("FAIL %s at %0t ns: got %b, expected %b", what, $time, got, want);
        end
    endtask

    // inputs change mid-cycle, on the falling edge
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic hold_reset();
        rst_n = 1'b0;
        ref_ok = 1'b0;
        cycles(4);
    endtask

    // release reset and clear the edge count, so that edges counts from the release
    task automatic release_reset();
        rst_n = 1'b1;
        ref_ok = 1'b1;
        edges = 0;
    endtask

    task automatic check_idle(input string what);
        check({what, " class_code"}, class_code, 2'b01);
        check({what, " slow"}, slow, 1'b0);
        check({what, " fast"}, fast, 1'b0);
        check({what, " class_flag"}, class_flag, 1'b0);
        check({what, " pulse_next"}, pulse_next, 7'b0);
    endtask

    // runs until the given edge, checking that cal_done rises on it and not before
    task automatic wait_done(input string what, input int done_edge);
        while (edges < done_edge) begin
            check({what, " cal_done early"}, cal_done, 1'b0);
            check_idle({what, " counting"});
            t_next = 7'h7f;
            #0.5;
            check({what, " pulse_next while counting"}, pulse_next, 7'b0);
            t_next = '0;
            cycles(1);
        end
        check({what, " cal_done"}, cal_done, 1'b1);
    endtask

    // walks every pair of thermometer codes and compares pulse_next with the expected one-hot
    task automatic check_pulses(input string what, input logic active);
        logic [6:0] expected;
        for (int next_level = 0; next_level <= 7; next_level++) begin
            for (int now_level = 0; now_level <= 7; now_level++) begin
                t_next = 7'((1 << next_level) - 1);
                t_now = 7'((1 << now_level) - 1);
                #0.5;
                expected = (active && next_level > now_level) ? 7'(1 << (next_level - 1)) : 7'b0;
                check($sformatf("%s pulse_next %0d->%0d", what, now_level, next_level),
                      pulse_next, expected);
            end
        end
        t_next = '0;
        t_now = '0;
    endtask

    task automatic check_class(input string what, input logic [1:0] c_value);
        logic [1:0] want_class;
        logic want_flag, want_slow, want_fast;
        want_class = (c_value == 2'b10) ? 2'b01 : c_value;
        want_flag = c_value == 2'b10;
        want_slow = c_value == 2'b00;
        want_fast = c_value == 2'b11;
        check({what, " class_code"}, class_code, want_class);
        check({what, " class_flag"}, class_flag, want_flag);
        check({what, " slow"}, slow, want_slow);
        check({what, " fast"}, fast, want_fast);
        check_pulses(what, want_slow | want_fast);
    endtask

    // one full calibration with c constant
    task automatic run_class(input logic [1:0] c_value);
        string what;
        what = $sformatf("class c=%b", c_value);
        hold_reset();
        c = c_value;
        check_idle({what, " in reset"});
        cycles(2);
        release_reset();
        wait_done(what, DoneEdge);
        check_class(what, c_value);

        // the class holds whatever c does afterwards
        c = ~c_value;
        cycles(10);
        check_class({what, " after c moved"}, c_value);
    endtask

    // c moves from first to second just before the given edge after release
    task automatic run_change(input int change_edge, input int done_edge,
                              input logic [1:0] first, input logic [1:0] second,
                              input logic [1:0] latched);
        string what;
        what = $sformatf("change before edge %0d", change_edge);
        hold_reset();
        c = first;
        cycles(3);
        release_reset();
        while (edges < change_edge - 1) cycles(1);
        c = second;
        wait_done(what, done_edge);
        check_class(what, latched);
    endtask

    initial begin
        // every class
        run_class(2'b01);
        run_class(2'b00);
        run_class(2'b11);
        run_class(2'b10);

        // a change in the lower half of the count does not restart it
        run_change(10, DoneEdge, 2'b01, 2'b00, 2'b00);
        run_change(32, DoneEdge, 2'b01, 2'b11, 2'b11);

        // a change in the upper half restarts it two edges later
        run_change(33, 33 + DoneEdge, 2'b01, 2'b00, 2'b00);
        run_change(40, 40 + DoneEdge, 2'b00, 2'b11, 2'b11);
        run_change(63, 63 + DoneEdge, 2'b11, 2'b00, 2'b00);

        // a change that reaches c_sync with cal_done is too late and is ignored
        run_change(64, DoneEdge, 2'b11, 2'b00, 2'b11);

        // dropping ref_ok or rst_n returns the outputs to typical at once
        run_class(2'b00);
        ref_ok = 1'b0;
        #0.5;
        check_idle("ref_ok low");
        cycles(3);
        ref_ok = 1'b1;
        edges = 0;
        wait_done("after ref_ok drop", DoneEdge);
        check_class("after ref_ok drop", 2'b11);

        rst_n = 1'b0;
        #0.5;
        check_idle("rst_n low");
        cycles(3);
        rst_n = 1'b1;
        edges = 0;
        c = 2'b00;
        wait_done("after rst_n drop", DoneEdge);
        check_class("after rst_n drop", 2'b00);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
