// Code list into tinfoil_steer_model after calibration, and the mean of each update out

`timescale 1ns / 1ps

module tb_ts_model;

    parameter PARAMS = "model.params";

    // updates from cal_done to the first code of the list, as in the linearity bench
    localparam integer Lead = 16;
    localparam integer MaxCodes = 65536;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range2;
    logic [7:0] d;
    real        outp, outn;
    integer     update;
    logic       cal_done, class_flag;
    logic [1:0] class_code;

    tinfoil_steer_model #(.PARAMS(PARAMS)) dut (.*);

    // 200 MHz, rising edges at multiples of 5 ns, data on the falling edge
    always #2.5 clk = ~clk;

    logic [7:0] codes [0:MaxCodes-1];
    integer     count, file;
    string      code_path, means_path;

    initial begin
        if (!$value$plusargs("codes=%s", code_path) || !$value$plusargs("means=%s", means_path)
            || !$value$plusargs("range2=%d", range2))
            $fatal(1, "tb_ts_model: needs +codes=, +means= and +range2=");
        count = 0;
        file = $fopen(code_path, "r");
        if (file == 0) $fatal(1, "tb_ts_model: cannot open %0s", code_path);
        while (!$feof(file) && $fscanf(file, "%d\n", codes[count]) == 1) count++;
        $fclose(file);
        if (count == 0) $fatal(1, "tb_ts_model: %0s holds no codes", code_path);

        d = codes[0];
        #40 rst_n = 1'b1;
        do @(negedge clk); while (!cal_done);
        repeat (Lead) @(negedge clk);

        // code k is applied here and loaded at the next rising edge, which opens update first + k
        file = $fopen(means_path, "w");
        $fdisplay(file, "update code outp outn");
        for (int k = 0; k < count; k++) begin
            d = codes[k];
            @(negedge clk);
            if (k > 0) $fdisplay(file, "%0d %0d %.9e %.9e", update, codes[k - 1], outp, outn);
        end
        @(negedge clk);
        $fdisplay(file, "%0d %0d %.9e %.9e", update, codes[count - 1], outp, outn);
        $fclose(file);
        $finish;
    end

endmodule
