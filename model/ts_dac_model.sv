`timescale 1ns / 1ps

// Real-number model of the converter at one corner, for Icarus. Every number comes from the
// parameter file that the block runs write (python/ts_model.py). Each clock edge latches the
// code and the calibration pulses, as the latch drivers do, and closes an update window. Each
// output is one pole (the 50 ohm load with the cells' output conductance, against the 2 pF pad),
// stepped at the window start, and every cell that moves and every pulse adds the charge that
// the block runs measured beyond that ideal step, in the windows where they measured it (the
// update before its edge, its own and the next).

module ts_dac_model #(
    parameter PARAMS = "model.params"
) (
    input  logic       clk,
    input  logic [7:0] d,
    input  logic [6:0] pulse_next,
    input  logic [2:0] step,
    input  logic       dirp,
    input  logic       dirn,
    output logic [1:0] c,
    output logic       ref_ok,
    output logic [6:0] t_next,
    output logic [6:0] t_now_n,
    output real        outp,
    output real        outn,
    output integer     update,
    output integer     cal_cell,
    output real        cal_charge
);

    // cells 0 to 4 are the binary bits, 5 to 11 the unary cells 0 to 6
    localparam integer Cells = 12;
    localparam integer Classes = 3;

    // parameters
    real    r_load, c_load, t_update, ref_ok_ns;
    real    i_cell [0:Cells-1];
    real    g_cell [0:Cells-1];
    real    q_on_p0 [0:Cells-1], q_on_n0 [0:Cells-1], q_on_p1 [0:Cells-1], q_on_n1 [0:Cells-1];
    real    q_on_p2 [0:Cells-1], q_on_n2 [0:Cells-1];
    real    q_off_p0 [0:Cells-1], q_off_n0 [0:Cells-1], q_off_p1 [0:Cells-1], q_off_n1 [0:Cells-1];
    real    q_off_p2 [0:Cells-1], q_off_n2 [0:Cells-1];
    integer cal_setting [0:Classes-1];
    real    cal_p0 [0:Classes-1], cal_n0 [0:Classes-1], cal_p1 [0:Classes-1], cal_n1 [0:Classes-1];
    real    cal_p2 [0:Classes-1], cal_n2 [0:Classes-1];
    integer detector [0:1];
    integer entries;

    task automatic read_params;
        integer fd, fields, index;
        reg [8*40:1] key;
        reg [8*200:1] line;
        real value;
        begin
            entries = 0;
            fd = $fopen(PARAMS, "r");
            if (fd == 0) $fatal(1, "ts_dac_model: cannot open %0s", PARAMS);
            while ($fgets(line, fd) > 0) begin
                fields = $sscanf(line, "%s %d %f", key, index, value);
                if (fields <= 0 || key == "#") begin
                end else if (fields != 3) begin
                    $fatal(1, "ts_dac_model: %0s: cannot read the line %0s", PARAMS, line);
                end else begin
                    entries = entries + 1;
                    case (key)
                        "r_load":      r_load = value;
                        "c_load":      c_load = value;
                        "t_update":    t_update = value;
                        "ref_ok_ns":   ref_ok_ns = value;
                        "detector":    detector[index] = value > 0.5;
                        "i_cell":      i_cell[index] = value;
                        "g_cell":      g_cell[index] = value;
                        "q_on_p0":     q_on_p0[index] = value;
                        "q_on_n0":     q_on_n0[index] = value;
                        "q_on_p1":     q_on_p1[index] = value;
                        "q_on_n1":     q_on_n1[index] = value;
                        "q_on_p2":     q_on_p2[index] = value;
                        "q_on_n2":     q_on_n2[index] = value;
                        "q_off_p0":    q_off_p0[index] = value;
                        "q_off_n0":    q_off_n0[index] = value;
                        "q_off_p1":    q_off_p1[index] = value;
                        "q_off_n1":    q_off_n1[index] = value;
                        "q_off_p2":    q_off_p2[index] = value;
                        "q_off_n2":    q_off_n2[index] = value;
                        "cal_setting": cal_setting[index] = $rtoi(value);
                        "cal_p0":      cal_p0[index] = value;
                        "cal_n0":      cal_n0[index] = value;
                        "cal_p1":      cal_p1[index] = value;
                        "cal_n1":      cal_n1[index] = value;
                        "cal_p2":      cal_p2[index] = value;
                        "cal_n2":      cal_n2[index] = value;
                        default: $fatal(1, "ts_dac_model: %0s: unknown entry %0s", PARAMS, key);
                    endcase
                end
            end
            $fclose(fd);
            // 4 scalars, 2 detector bits, 14 entries for each cell, 7 for each class
            if (entries != 4 + 2 + 14 * Cells + 7 * Classes)
                $fatal(1, "ts_dac_model: %0s holds %0d entries, not %0d", PARAMS, entries,
                       4 + 2 + 14 * Cells + 7 * Classes);
        end
    endtask

    // detector and reference start-up
    initial begin
        read_params();
        c = {detector[1] ? 1'b1 : 1'b0, detector[0] ? 1'b1 : 1'b0};
        ref_ok = 1'b0;
        #(ref_ok_ns) ref_ok = 1'b1;
    end

    // decoder, combinational as in the hd cells
    function automatic logic [6:0] thermometer(input logic [2:0] top);
        for (int i = 0; i < 7; i++) thermometer[i] = top > i;
    endfunction

    assign t_next = thermometer(d[7:5]);

    // latch drivers
    logic [Cells-1:0] state, previous;
    logic [6:0]       pulse;
    logic [4:0]       setting;

    initial begin
        state = '0;
        pulse = '0;
    end

    assign t_now_n = ~state[Cells-1:5];

    // output nodes
    // Between edges each side obeys C dv/dt = I - (1/R + G) v, with I and G summed over the cells
    // steered to it, so v relaxes to I/(1/R + G) with tau = C/(1/R + G). Over a window of length T
    // the mean of v is v_final + (v_start - v_final) * tau/T * (1 - exp(-T/tau)). A charge q that
    // the block runs saw delivered into the load within a window adds R q / T to its mean.
    real    v_p, v_n, i_p, i_n, g_p, g_n;
    real    q_p, q_n, q_p_next, q_n_next, window_charge, next_charge;
    real    last_edge;
    integer edges, window_cell;

    initial begin
        edges = 0;
        update = -1;
        cal_cell = -1;
        cal_charge = 0.0;
        outp = 0.0;
        outn = 0.0;
    end

    function automatic real window_mean(input real v_start, input real v_final, input real tau,
                                        input real length);
        window_mean = v_final + (v_start - v_final) * tau / length * (1.0 - $exp(-length / tau));
    endfunction

    function automatic real window_end(input real v_start, input real v_final, input real tau,
                                       input real length);
        window_end = v_final + (v_start - v_final) * $exp(-length / tau);
    endfunction

    function automatic integer step_class(input logic [4:0] code);
        step_class = -1;
        for (int k = 0; k < Classes; k++)
            if (cal_setting[k] == code) step_class = k;
        if (step_class < 0)
            $fatal(1, "ts_dac_model: a pulse with step setting %b, which no block run measured", code);
    endfunction

    // charge that the moves and pulses of this edge put into the window before it
    task automatic charge_before;
        integer k;
        begin
            for (int i = 0; i < Cells; i++) begin
                if (state[i] && !previous[i]) begin
                    q_p += q_on_p0[i]; q_n += q_on_n0[i];
                end else if (!state[i] && previous[i]) begin
                    q_p += q_off_p0[i]; q_n += q_off_n0[i];
                end
            end
            for (int i = 0; i < 7; i++) begin
                if (pulse[i]) begin
                    k = step_class(setting);
                    q_p += cal_p0[k]; q_n += cal_n0[k];
                    window_charge += cal_p0[k] - cal_n0[k];
                end
            end
        end
    endtask

    task automatic close_window(input real length);
        real tau_p, tau_n, final_p, final_n;
        begin
            tau_p = c_load / (1.0 / r_load + g_p);
            tau_n = c_load / (1.0 / r_load + g_n);
            final_p = i_p / (1.0 / r_load + g_p);
            final_n = i_n / (1.0 / r_load + g_n);
            outp = window_mean(v_p, final_p, tau_p, length) + r_load * q_p / length;
            outn = window_mean(v_n, final_n, tau_n, length) + r_load * q_n / length;
            cal_cell = window_cell;
            cal_charge = window_charge;
            v_p = window_end(v_p, final_p, tau_p, length);
            v_n = window_end(v_n, final_n, tau_n, length);
        end
    endtask

    task automatic open_window;
        integer k;
        begin
            i_p = 0.0; i_n = 0.0; g_p = 0.0; g_n = 0.0;
            q_p = q_p_next; q_n = q_n_next;
            window_charge = next_charge;
            q_p_next = 0.0; q_n_next = 0.0; next_charge = 0.0;

            // static currents, and the charge of each cell that moved at this edge
            for (int i = 0; i < Cells; i++) begin
                if (state[i]) begin
                    i_p += i_cell[i]; g_p += g_cell[i];
                end else begin
                    i_n += i_cell[i]; g_n += g_cell[i];
                end
                if (state[i] && !previous[i]) begin
                    q_p += q_on_p1[i]; q_n += q_on_n1[i];
                    q_p_next += q_on_p2[i]; q_n_next += q_on_n2[i];
                end else if (!state[i] && previous[i]) begin
                    q_p += q_off_p1[i]; q_n += q_off_n1[i];
                    q_p_next += q_off_p2[i]; q_n_next += q_off_n2[i];
                end
            end

            // calibration pulses, with the charge of the step that the logic selects
            window_cell = -1;
            for (int i = 0; i < 7; i++) begin
                if (pulse[i]) begin
                    k = step_class(setting);
                    window_cell = i;
                    q_p += cal_p1[k]; q_n += cal_n1[k];
                    q_p_next += cal_p2[k]; q_n_next += cal_n2[k];
                    window_charge += cal_p1[k] - cal_n1[k];
                    next_charge += cal_p2[k] - cal_n2[k];
                end
            end
        end
    endtask

    // update
    always @(posedge clk) begin
        previous = state;
        state = {t_next, d[4:0]};
        pulse = pulse_next;
        setting = {dirp, dirn, step};
        if (edges == 0) begin
            // start settled on the first code
            previous = state;
            pulse = '0;
            q_p_next = 0.0;
            q_n_next = 0.0;
            next_charge = 0.0;
            open_window();
            v_p = i_p / (1.0 / r_load + g_p);
            v_n = i_n / (1.0 / r_load + g_n);
        end else begin
            charge_before();
            close_window(($realtime - last_edge) * 1e-9);
            update = edges - 1;
            open_window();
        end
        last_edge = $realtime;
        edges = edges + 1;
    end

endmodule
