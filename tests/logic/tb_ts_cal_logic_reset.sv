// Reset test of ts_cal_logic: outputs must be known soon after ref_ok releases the reset
`timescale 1ns / 1ps

module tb_ts_cal_logic_reset;

    // first cycle after the release from which every output must be known
    localparam int SettleCycles = 4;

    // past the latest cal_done, so that the last pass is covered
    localparam int LastCycle = 220;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ref_ok = 1'b0;
    logic [1:0] c = 2'b00;
    logic       range2 = 1'b1;
    logic [6:0] t_next = 7'b0000111;
    logic [6:0] t_now_n = 7'b1111110;
    logic [6:0] pulse_next;
    logic [1:0] class_code;
    logic       cal_done, class_flag, dirp, dirn;
    logic [2:0] step;

    ts_cal_logic dut (.*);

    always #2.5 clk = ~clk;

    // Each output bit that is X or Z at any check counts once.
    logic [14:0] outputs;
    logic [14:0] unknown = '0;

    assign outputs = {pulse_next, class_code, cal_done, class_flag, step, dirp, dirn};

    // c toggles at random throughout, so that the count restarts twice and the last pass decides
    int seed = 7;

    initial begin
        repeat (5) @(negedge clk);
        ref_ok = 1'b1;

        for (int cycle = 1; cycle <= LastCycle; cycle++) begin
            @(negedge clk);
            c = 2'($random(seed));
            range2 = cycle[4];
            if (cycle >= SettleCycles) begin
                foreach (unknown[bit_index]) begin
                    if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                        unknown[bit_index] = 1'b1;
                end
            end
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
