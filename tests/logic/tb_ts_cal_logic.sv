// Self-checking testbench of ts_cal_logic with the converter model
`timescale 1ns / 1ps

`ifndef CAL_LOGIC_SOURCE
`define CAL_LOGIC_SOURCE "rtl/ts_cal_logic.sv"
`endif

module tb_ts_cal_logic;

    // converter model cases, one for each range
    parameter LowParams = "tests/cases/model_logic_low.params";
    parameter HighParams = "tests/cases/model_logic_high.params";

    // cal_done rises on this rising edge after rst_n and ref_ok are both high
    localparam int DoneEdge = 65;

    // A restart comes at most 63 edges after the count last started, and there are two at most.
    localparam int LatestDoneEdge = DoneEdge + 2 * 63;
    localparam int MaxEdges = 300;

    // The class is c at this many edges before the one raising cal_done, and the random runs
    // check it against every value that c took in the Recent edges before that.
    localparam int HeldLag = 2;
    localparam int Recent = 32;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ref_ok = 1'b0;
    logic [1:0] c = 2'b01;
    logic       range2 = 1'b0;
    logic [7:0] d = '0;
    logic [6:0] t_next, t_now_n;
    logic [6:0] pulse_next;
    logic [1:0] class_code;
    logic       cal_done, class_flag, dirp, dirn;
    logic [2:0] step;
    logic [4:0] setting;

    int failures = 0;
    int edges = 0;

    ts_cal_logic dut (.*);

    assign setting = {dirp, dirn, step};

    // the logic works with the converter of the selected range
    assign t_next = range2 ? range_models[1].t_next : range_models[0].t_next;
    assign t_now_n = range2 ? range_models[1].t_now_n : range_models[0].t_now_n;

    always #2.5 clk = ~clk;
    always @(posedge clk) edges++;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got !== want) begin
            failures++;
            $display("FAIL %s at %0t ns: got %0b, expected %0b", what, $time, got, want);
        end
    endtask

    task automatic check_number(input string what, input int got, input int want);
        if (got != want) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", what, got, want);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // step table
    // The six entries are read from the RTL source, so that the bench follows the table when its
    // values change. Any Step localparam line that does not parse counts as a failure.
    localparam int Slow = 0;
    localparam int Typical = 1;
    localparam int Fast = 2;

    string      step_names[6] = '{"StepSlowLow", "StepSlowHigh", "StepTypicalLow",
                                  "StepTypicalHigh", "StepFastLow", "StepFastHigh"};
    logic [3:0] step_table[6];
    bit         step_found[6];

    function automatic bit contains(input string text, input string part);
        for (int i = 0; i + part.len() <= text.len(); i++) begin
            if (text.substr(i, i + part.len() - 1) == part) return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic read_step_table();
        int         file, width, count;
        logic [3:0] value;
        string      line, name, literal;

        file = $fopen(`CAL_LOGIC_SOURCE, "r");
        if (file == 0) begin
            failures++;
            $display("FAIL cannot open %s", `CAL_LOGIC_SOURCE);
            return;
        end

        while ($fgets(line, file) != 0) begin
            if (!contains(line, "localparam") || !contains(line, " Step")) continue;
            count = $sscanf(line, " localparam logic [3:0] %s = %s", name, literal);
            if (count == 2 && $sscanf(literal, "%d'b%b", width, value) != 2
                           && $sscanf(literal, "%d'h%h", width, value) != 2
                           && $sscanf(literal, "%d'd%d", width, value) != 2) count = 0;
            if (count != 2 || width != 4) begin
                failures++;
                $display("FAIL unparsed step table line: %s", line);
                continue;
            end
            for (int i = 0; i < 6; i++) begin
                if (name == step_names[i]) begin
                    step_table[i] = value;
                    step_found[i] = 1'b1;
                end
            end
        end
        $fclose(file);

        for (int i = 0; i < 6; i++) begin
            if (!step_found[i]) begin
                failures++;
                $display("FAIL %s not found in %s", step_names[i], `CAL_LOGIC_SOURCE);
            end
        end

`ifndef GATE_LEVEL
        check("StepSlowLow as elaborated", step_table[0], dut.StepSlowLow);
        check("StepSlowHigh as elaborated", step_table[1], dut.StepSlowHigh);
        check("StepTypicalLow as elaborated", step_table[2], dut.StepTypicalLow);
        check("StepTypicalHigh as elaborated", step_table[3], dut.StepTypicalHigh);
        check("StepFastLow as elaborated", step_table[4], dut.StepFastLow);
        check("StepFastHigh as elaborated", step_table[5], dut.StepFastHigh);
`endif

        $display("step table read: %b %b %b %b %b %b", step_table[0], step_table[1], step_table[2],
                 step_table[3], step_table[4], step_table[5]);
    endtask

    // held c pattern to class: slow 00, typical 01, fast 11, and 10 read as typical
    function automatic int class_of(input logic [1:0] held);
        case (held)
            2'b00:   return Slow;
            2'b11:   return Fast;
            default: return Typical;
        endcase
    endfunction

    // converter model cases
    // The bench reads the calibration charges from its own case files. Each cal_setting must be
    // the setting that the step table gives the class in that file's range.
    string       class_names[3] = '{"slow", "typical", "fast"};
    string       case_paths[2];
    integer      case_setting[2][3];
    real         case_charge[2][3][3];
    real         case_r_load[2], case_t_update[2];
    logic [31:0] listed[2] = '{32'b0, 32'b0};

    // case_charge holds the differential charge in the update before the pulse's own, in its
    // own and in the next one
    task automatic read_case(input int range_index, input string path);
        int    file, index, fields;
        string line, key;
        real   value;
        real   plus[3][3], minus[3][3];

        case_paths[range_index] = path;
        for (int k = 0; k < 3; k++) case_setting[range_index][k] = -1;
        file = $fopen(path, "r");
        if (file == 0) begin
            failures++;
            $display("FAIL cannot open %s", path);
            return;
        end

        while ($fgets(line, file) != 0) begin
            fields = $sscanf(line, "%s %d %f", key, index, value);
            if (fields != 3) continue;
            if (key == "r_load") case_r_load[range_index] = value;
            if (key == "t_update") case_t_update[range_index] = value;
            if (index < 0 || index > 2) continue;
            if (key == "cal_setting") case_setting[range_index][index] = $rtoi(value);
            for (int part = 0; part < 3; part++) begin
                if (key == $sformatf("cal_p%0d", part)) plus[index][part] = value;
                if (key == $sformatf("cal_n%0d", part)) minus[index][part] = value;
            end
        end
        $fclose(file);

        for (int k = 0; k < 3; k++) begin
            for (int part = 0; part < 3; part++)
                case_charge[range_index][k][part] = plus[k][part] - minus[k][part];
            if (case_setting[range_index][k] >= 0 && case_setting[range_index][k] < 32)
                listed[range_index][case_setting[range_index][k]] = 1'b1;
        end
    endtask

    task automatic check_cases();
        logic [3:0] entry;
        int         wanted;

        for (int range_index = 0; range_index < 2; range_index++) begin
            for (int k = 0; k < 3; k++) begin
                entry = step_table[2 * k + range_index];
                wanted = {~entry[3] & (entry[2:0] != 3'b000), entry[3] & (entry[2:0] != 3'b000),
                          entry[2:0]};
                if (case_setting[range_index][k] != wanted) begin
                    failures++;
                    $display("FAIL %s: cal_setting %0d (%s) is %0d, but the step table in %s gives %0d, so the case file must be updated",
                             case_paths[range_index], k, class_names[k], case_setting[range_index][k],
                             `CAL_LOGIC_SOURCE, wanted);
                end
                for (int other = 0; other < k; other++) begin
                    if (case_charge[range_index][other][1] == case_charge[range_index][k][1]) begin
                        failures++;
                        $display("FAIL %s: %s and %s have the same charge, so a wrong class would go unseen",
                                 case_paths[range_index], class_names[other], class_names[k]);
                    end
                end
            end
        end
    endtask

    // level walk
    // Martin's prefer-largest rule gives 65 unary levels in which every ordered pair of levels
    // follows once, holds included.
    localparam int Levels = 8;
    localparam int WalkLength = Levels * Levels + 1;

    int walk[WalkLength];

    task automatic build_walk();
        bit used[Levels][Levels];

        walk[0] = 0;
        walk[1] = 0;
        used[0][0] = 1'b1;
        for (int j = 2; j < WalkLength; j++) begin
            walk[j] = -1;
            for (int next_level = Levels - 1; next_level >= 0 && walk[j] < 0; next_level--) begin
                if (!used[walk[j - 1]][next_level]) walk[j] = next_level;
            end
            if (walk[j] < 0) begin
                failures++;
                $display("FAIL the level walk ends after %0d levels", j);
                return;
            end
            used[walk[j - 1]][walk[j]] = 1'b1;
        end
    endtask

    // converters and landing checks
    // PARAMS is fixed at elaboration, so each range has its own converter and a pulse-free
    // reference beside it, all four loading the same codes. The logic's pulses reach only the
    // converter of the selected range, and only with a step setting that its case lists,
    // because the model stops the run on any other.
    logic [1:0] expected_held = 2'b01;
    int         planned_pulses[4][2];
    int         seen_pulses[4][2];
    string      phase = "start";

    for (genvar r = 0; r < 2; r++) begin : range_models
        logic [6:0] pulse, t_next, t_now_n;
        real        outp, outn, cal_charge, reference_outp, reference_outn;
        integer     update, cal_cell;

        assign pulse = (range2 == r && listed[r][setting]) ? pulse_next : 7'b0;

        ts_dac_model #(.PARAMS(r ? HighParams : LowParams)) converter (
            .clk, .d, .pulse_next(pulse), .step, .dirp, .dirn, .c(), .ref_ok(), .t_next, .t_now_n,
            .outp, .outn, .update, .cal_cell, .cal_charge
        );

        ts_dac_model #(.PARAMS(r ? HighParams : LowParams)) reference (
            .clk, .d, .pulse_next(7'b0), .step, .dirp, .dirn, .c(), .ref_ok(), .t_next(),
            .t_now_n(), .outp(reference_outp), .outn(reference_outn), .update(), .cal_cell(),
            .cal_charge()
        );

        // The pulse latched at an edge flows in the update that the edge opens, with the highest
        // unary cell that turns on, unless the class's step in this range is zero. Its class's
        // charge lands in three parts, in the update before, its own and the next, and every
        // update is checked on cal_cell and cal_charge and on the output against the reference.
        // The output means are rounded at the level of the outputs, so the tolerance is relative
        // to that level.
        real    expected_charge[4];
        integer expected_cell[4];
        integer window = 0;
        int     level = 0;

        initial begin
            foreach (expected_charge[slot]) begin
                expected_charge[slot] = 0.0;
                expected_cell[slot] = -1;
            end
        end

        always @(posedge clk) begin : landing
            int         unary_cell, class_index, closed, slot;
            real        difference, wanted, tolerance;
            logic [3:0] entry;
            string      where;

            // pulse of this edge
            class_index = class_of(expected_held);
            entry = step_table[2 * class_index + r];
            unary_cell = -1;
            if (window > 0 && range2 == r && cal_done === 1'b1 && entry[2:0] != 3'b000 && d[7:5] > level)
                unary_cell = d[7:5] - 1;
            if (range2 == r && cal_done === 1'b1 && $countones(pulse_next) > 0)
                seen_pulses[expected_held][r]++;
            if (unary_cell >= 0) begin
                expected_cell[window % 4] = unary_cell;
                expected_charge[(window + 3) % 4] += case_charge[r][class_index][0];
                expected_charge[window % 4] += case_charge[r][class_index][1];
                expected_charge[(window + 1) % 4] += case_charge[r][class_index][2];
                planned_pulses[expected_held][r]++;
            end
            if (range2 == r && $countones(pulse_next) > 0 && listed[r][setting] !== 1'b1) begin
                failures++;
                $display("FAIL %s at %0t ns: a pulse with step setting %0d, which %s does not list",
                         phase, $time, setting, case_paths[r]);
            end
            closed = window - 1;
            level = d[7:5];
            window++;

            // the update that this edge closed
            #1;
            if (closed >= 0) begin
                slot = closed % 4;
                wanted = case_r_load[r] * expected_charge[slot] / case_t_update[r];
                difference = (outp - outn) - (reference_outp - reference_outn);
                tolerance = 1e-12 * (magnitude(outp) + magnitude(outn) + magnitude(wanted));
                if (update != closed || cal_cell != expected_cell[slot]
                    || cal_charge != expected_charge[slot]
                    || magnitude(difference - wanted) > tolerance) begin
                    where = $sformatf("%s, converter range2=%0d update %0d", phase, r, closed);
                    check_number({where, " model update"}, update, closed);
                    check_number({where, " cal_cell"}, cal_cell, expected_cell[slot]);
                    if (cal_charge != expected_charge[slot]) begin
                        failures++;
                        $display("FAIL %s cal_charge: got %.6e C, expected %.6e C", where,
                                 cal_charge, expected_charge[slot]);
                    end
                    if (magnitude(difference - wanted) > tolerance) begin
                        failures++;
                        $display("FAIL %s against the reference: got %.9e V, expected %.9e V",
                                 where, difference, wanted);
                    end
                end
                expected_charge[slot] = 0.0;
                expected_cell[slot] = -1;
            end
        end
    end

    // reset and release
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic hold_reset();
        rst_n = 1'b0;
        ref_ok = 1'b0;
        cycles(4);
    endtask

    // release reset on a falling edge and clear the edge count, so that edges counts from there
    task automatic release_reset();
        rst_n = 1'b1;
        ref_ok = 1'b1;
        edges = 0;
    endtask

    task automatic check_idle(input string what);
        check({what, " class_code"}, class_code, 2'b01);
        check({what, " class_flag"}, class_flag, 1'b0);
        check({what, " step"}, step, 3'b000);
        check({what, " dirp"}, dirp, 1'b0);
        check({what, " dirn"}, dirn, 1'b0);
        check({what, " pulse_next"}, pulse_next, 7'b0);
    endtask

    // While the logic counts, d alternates between 0 and codes that turn 1 to 7 unary cells on,
    // so that any early pulse would land in the converters.
    task automatic count_code(input string what);
        phase = {what, " counting"};
        d = edges % 2 ? {3'(1 + edges / 2 % 7), 5'(edges)} : 8'd0;
        #0.5;
        check({what, " pulse_next while counting"}, pulse_next, 7'b0);
    endtask

    // runs until the given edge, checking that cal_done rises on it and not before
    task automatic wait_done(input string what, input int done_edge);
        while (edges < done_edge) begin
            check({what, " cal_done early"}, cal_done, 1'b0);
            check_idle({what, " counting"});
            count_code(what);
            cycles(1);
        end
        check({what, " cal_done"}, cal_done, 1'b1);
    endtask

    // Runs the level walk through the converters, then a ramp that turns on one cell in every
    // update, so that the parts of neighbouring pulses share updates. Before each edge pulse_next
    // must be the expected one-hot, and t_now_n shows the cells that are on now low.
    task automatic check_pulses(input string what, input logic active);
        logic [6:0] expected, now_n, thermometer;
        int         levels[WalkLength + Levels];
        int         now_level, next_level;

        phase = what;
        foreach (walk[j]) levels[j] = walk[j];
        for (int j = 0; j < Levels; j++) levels[WalkLength + j] = j;
        d = {3'(levels[0]), 5'b0};
        cycles(1);

        for (int j = 1; j < WalkLength + Levels; j++) begin
            now_level = levels[j - 1];
            next_level = levels[j];
            d = {3'(next_level), 5'(7 * j)};
            #0.5;
            now_n = ~7'((1 << now_level) - 1);
            check($sformatf("%s t_now_n at level %0d", what, now_level), t_now_n, now_n);
            thermometer = 7'((1 << next_level) - 1);
            check($sformatf("%s t_next at level %0d", what, next_level), t_next, thermometer);
            expected = (active && next_level > now_level) ? 7'(1 << (next_level - 1)) : 7'b0;
            check($sformatf("%s pulse_next %0d->%0d", what, now_level, next_level),
                  pulse_next, expected);
            cycles(1);
        end
    endtask

    // class outputs, then the step entry and the pulses in both ranges
    task automatic check_class(input string what, input logic [1:0] held);
        int         class_index;
        logic [3:0] entry;
        logic       range_before, active;

        class_index = class_of(held);
        check({what, " class_code"}, class_code, class_index == Slow ? 2'b00 :
                                                 class_index == Fast ? 2'b11 : 2'b01);
        check({what, " class_flag"}, class_flag, held == 2'b10);

        range_before = range2;
        for (int range_index = 0; range_index < 2; range_index++) begin
            string where;
            where = $sformatf("%s range2=%0d", what, range_index);
            range2 = range_index[0];
            #0.5;
            entry = step_table[2 * class_index + range_index];
            active = entry[2:0] != 3'b000;
            check({where, " step"}, step, entry[2:0]);
            check({where, " dirp"}, dirp, active & ~entry[3]);
            check({where, " dirn"}, dirn, active & entry[3]);
            check_pulses(where, active);
        end
        range2 = range_before;
    endtask

    // one full calibration with c constant
    task automatic run_class(input logic [1:0] c_value);
        string what;
        what = $sformatf("class c=%b", c_value);
        hold_reset();
        expected_held = c_value;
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
        expected_held = latched;
        c = first;
        cycles(3);
        release_reset();
        while (edges < change_edge - 1) cycles(1);
        c = second;
        wait_done(what, done_edge);
        check_class(what, latched);
    endtask

    // planned runs
    // plan[k] is c at rising edge k after the release, and plan[0] is c during reset.
    logic [1:0] plan[MaxEdges + 1];
    int         seed;

    function automatic logic [1:0] planned(input int edge_index);
        return plan[edge_index < 0 ? 0 : edge_index];
    endfunction

    task automatic plan_steady(input logic [1:0] value);
        foreach (plan[k]) plan[k] = value;
    endtask

    // c takes value from the given edge on
    task automatic plan_from(input int edge_index, input logic [1:0] value);
        for (int k = edge_index; k <= MaxEdges; k++) plan[k] = value;
    endtask

    // each bit of c is 1 with the given probability in percent, from the given edge on
    task automatic plan_random(input int edge_index, input int percent0, input int percent1);
        for (int k = edge_index; k <= MaxEdges; k++) begin
            plan[k][0] = ($unsigned($random(seed)) % 100) < percent0;
            plan[k][1] = ($unsigned($random(seed)) % 100) < percent1;
        end
    endtask

    // Reference model of the count. c_sync and c_held at edge k hold c from edges k-2 and k-3,
    // the count starts after edge 2, and a restart is a move seen in the upper half. After two
    // restarts moves are ignored, and the class is the sample that c_held takes with cal_done.
    task automatic predict(output int done_edge, output logic [1:0] held, output int restarts);
        int count;

        count = 0;
        restarts = 0;
        done_edge = 0;
        for (int k = 3; k <= MaxEdges && done_edge == 0; k++) begin
            if (count >= 32 && restarts < 2 && planned(k - 2) != planned(k - 3)) begin
                count = 0;
                restarts++;
            end else begin
                count++;
            end
            if (count == 63) done_edge = k;
        end

        held = planned(done_edge - HeldLag);
    endtask

    // held c pattern read back from the outputs, 10 being typical with the flag
    function automatic logic [1:0] held_from_outputs();
        if (class_code == 2'b01) return class_flag ? 2'b10 : 2'b01;
        return class_code;
    endfunction

    // The class must be a value that c took shortly before cal_done, whatever the model says.
    task automatic check_recent(input string what, input int done_edge);
        logic [1:0] held;
        bit         seen;

        held = held_from_outputs();
        seen = 1'b0;
        for (int k = done_edge - HeldLag - Recent + 1; k <= done_edge - HeldLag; k++) begin
            if (planned(k) == held) seen = 1'b1;
        end
        if (!seen) begin
            failures++;
            $display("FAIL %s: class from c=%b, which c did not take in its last %0d samples",
                     what, held, Recent);
        end
    endtask

    // Runs the plan from reset. A non-zero done_edge is the hand-worked edge for the plan, which
    // the model must agree with.
    task automatic run_plan(input string what, input int done_edge, input int restarts_wanted,
                            input bit recent = 1'b0);
        int         predicted_edge, restarts;
        logic [1:0] held;

        predict(predicted_edge, held, restarts);
        if (done_edge != 0) check_number({what, " model done edge"}, predicted_edge, done_edge);
        if (restarts_wanted >= 0) check_number({what, " model restarts"}, restarts, restarts_wanted);

        hold_reset();
        expected_held = held;
        c = plan[0];
        cycles(3);
        release_reset();
        c = plan[1];
        while (!cal_done && edges < MaxEdges) begin
            check_idle({what, " counting"});
            count_code(what);
            cycles(1);
            c = planned(edges + 1);
        end

        if (!cal_done) begin
            failures++;
            $display("FAIL %s: no cal_done within %0d edges", what, MaxEdges);
            return;
        end
        if (edges > LatestDoneEdge) begin
            failures++;
            $display("FAIL %s: cal_done at edge %0d, after edge %0d", what, edges, LatestDoneEdge);
        end
        check_number({what, " cal_done edge"}, edges, predicted_edge);
        check_class(what, held);
        if (recent) check_recent(what, edges);

        c = ~c;
        cycles(5);
        check_class({what, " after c moved"}, held);
    endtask

    // Two restarts (moves seen at edges 42 and 92), then a last pass with done at edge 155 in
    // which c moves at random. The class is c at edge 153, which the plan sets against c at the
    // edges either side of it.
    localparam int TwoRestartDone = 155;

    task automatic run_last_pass(input logic [1:0] held);
        int         done_edge, restarts;
        logic [1:0] predicted;
        string      what;

        plan_steady(2'b01);
        plan_from(40, 2'b00);
        plan_from(90, 2'b01);
        plan_random(91, 50, 50);
        plan[TwoRestartDone - HeldLag - 1] = ~held;
        plan[TwoRestartDone - HeldLag] = held;
        plan[TwoRestartDone - HeldLag + 1] = ~held;

        what = $sformatf("moves in the last pass, held c=%b", held);
        predict(done_edge, predicted, restarts);
        check({what, " model class"}, predicted, held);
        run_plan(what, TwoRestartDone, 2, 1'b1);
    endtask

    initial begin
        read_step_table();
        read_case(0, LowParams);
        read_case(1, HighParams);
        check_cases();
        build_walk();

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

        // c moving in the first half only
        seed = 1;
        plan_steady(2'b00);
        plan_random(1, 50, 50);
        plan_from(32, 2'b11);
        range2 = 1'b1;
        run_plan("c moving in the first half", DoneEdge, 0);
        range2 = 1'b0;

        // exactly two restarts, then c steady
        plan_steady(2'b01);
        plan_from(40, 2'b00);
        plan_from(90, 2'b11);
        run_plan("two restarts then fast", TwoRestartDone, 2);
        plan_from(90, 2'b10);
        run_plan("two restarts then flagged", TwoRestartDone, 2);

        // the latest second restart
        plan_steady(2'b00);
        plan_from(63, 2'b01);
        plan_from(126, 2'b00);
        run_plan("latest restarts", LatestDoneEdge, 2);

        // the last pass ignores moves and holds c from the end
        seed = 2;
        run_last_pass(2'b00);
        run_last_pass(2'b01);
        run_last_pass(2'b11);
        run_last_pass(2'b10);

        // c at random through the whole count
        for (int run = 0; run < 40; run++) begin
            seed = 1000 + run;
            plan_random(0, 50, 50);
            range2 = run[0];
            run_plan($sformatf("random c, seed %0d", 1000 + run), 0, 2, 1'b1);
        end

        // a die at either trip, c toggling with a bias
        for (int run = 0; run < 10; run++) begin
            seed = 2000 + run;
            plan_random(0, 40, 0);
            run_plan($sformatf("slow trip, seed %0d", 2000 + run), 0, -1, 1'b1);
            plan_random(0, 100, 60);
            run_plan($sformatf("fast trip, seed %0d", 2000 + run), 0, -1, 1'b1);
        end
        range2 = 1'b0;

        // dropping ref_ok or rst_n returns the outputs to typical at once
        run_class(2'b00);
        ref_ok = 1'b0;
        expected_held = 2'b11;
        #0.5;
        check_idle("ref_ok low");
        cycles(3);
        ref_ok = 1'b1;
        edges = 0;
        wait_done("after ref_ok drop", DoneEdge);
        check_class("after ref_ok drop", 2'b11);

        rst_n = 1'b0;
        expected_held = 2'b00;
        #0.5;
        check_idle("rst_n low");
        cycles(3);
        rst_n = 1'b1;
        edges = 0;
        c = 2'b00;
        wait_done("after rst_n drop", DoneEdge);
        check_class("after rst_n drop", 2'b00);

        // A reset pulse shorter than a clock in the last pass clears the restart count. c moves
        // just before it, so a restart would be seen at the first edge if reset did not hold it.
        plan_steady(2'b01);
        plan_from(40, 2'b00);
        plan_from(90, 2'b01);
        hold_reset();
        expected_held = 2'b11;
        c = plan[0];
        cycles(3);
        release_reset();
        while (edges < 130) begin
            cycles(1);
            c = planned(edges + 1);
        end
        c = 2'b11;
        cycles(2);
        #1.0 rst_n = 1'b0;
        #1.0 rst_n = 1'b1;
        edges = 0;
        plan_steady(2'b11);
        plan_from(40, 2'b01);
        plan_from(90, 2'b11);
        c = plan[1];
        while (!cal_done && edges < MaxEdges) begin
            cycles(1);
            c = planned(edges + 1);
        end
        check_number("short reset pulse, cal_done edge", edges, TwoRestartDone);
        check_class("short reset pulse", 2'b11);

        // pulses in every class and range with a step, none where the step is zero, the last
        // ones checked up to their next update
        cycles(3);
        for (int pattern = 0; pattern < 4; pattern++) begin
            for (int range_index = 0; range_index < 2; range_index++) begin
                logic [3:0] entry;
                entry = step_table[2 * class_of(2'(pattern)) + range_index];
                if (entry[2:0] == 3'b000 && seen_pulses[pattern][range_index] != 0) begin
                    failures++;
                    $display("FAIL %0d calibration pulses for c=%b in range2=%0d, whose step is zero",
                             seen_pulses[pattern][range_index], 2'(pattern), range_index);
                end
                if (entry[2:0] != 3'b000 && planned_pulses[pattern][range_index] == 0) begin
                    failures++;
                    $display("FAIL no calibration pulse for c=%b in range2=%0d", 2'(pattern),
                             range_index);
                end
            end
        end
        $display("calibration pulses checked: %0d %0d %0d %0d in range2=0, %0d %0d %0d %0d in range2=1 (c=00 01 10 11)",
                 planned_pulses[0][0], planned_pulses[1][0], planned_pulses[2][0], planned_pulses[3][0],
                 planned_pulses[0][1], planned_pulses[1][1], planned_pulses[2][1], planned_pulses[3][1]);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
