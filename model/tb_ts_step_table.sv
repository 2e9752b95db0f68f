// Calibration step setting {dirp, dirn, step} that ts_cal_logic selects in each class, for the block runs

`timescale 1ns / 1ps

module tb_ts_step_table;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] c;
    logic       range2;
    logic [6:0] pulse_next, t_next = '0, t_now_n = '1;
    logic [1:0] class_code;
    logic       cal_done, class_flag, dirp, dirn;
    logic [2:0] step;

    ts_cal_logic logic_under_test (
        .clk, .rst_n, .ref_ok(1'b1), .c, .range2, .t_next, .t_now_n,
        .pulse_next, .class_code, .cal_done, .class_flag, .step, .dirp, .dirn
    );

    always #2.5 clk = ~clk;

    task automatic settle(input logic [1:0] pattern, input string name);
        begin
            rst_n = 1'b0;
            c = pattern;
            #20 rst_n = 1'b1;
            // cal_done is read between edges, where it cannot glitch
            do @(negedge clk); while (!cal_done);
            $display("setting %0s = %0d", name, {dirp, dirn, step});
        end
    endtask

    initial begin
        if (!$value$plusargs("range2=%d", range2)) $fatal(1, "tb_ts_step_table: no +range2");
        settle(2'b00, "slow");
        settle(2'b01, "typical");
        settle(2'b11, "fast");
        $finish;
    end

endmodule
