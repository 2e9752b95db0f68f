// tinfoil_steer at one corner: the calibration logic's RTL around the converter model

`timescale 1ns / 1ps

module tinfoil_steer_model #(
    parameter PARAMS = "model.params"
) (
    input  logic       clk,
    input  logic [7:0] d,
    input  logic       range2,
    input  logic       rst_n,
    output real        outp,
    output real        outn,
    output integer     update,
    output logic       cal_done,
    output logic [1:0] class_code,
    output logic       class_flag
);

    logic [1:0] c;
    logic       ref_ok, dirp, dirn;
    logic [2:0] step;
    logic [6:0] t_next, t_now_n, pulse_next;
    integer     cal_cell;
    real        cal_charge;

    ts_cal_logic calibration (
        .clk, .rst_n, .ref_ok, .c, .range2, .t_next, .t_now_n,
        .pulse_next, .class_code, .cal_done, .class_flag, .step, .dirp, .dirn
    );

    ts_dac_model #(.PARAMS(PARAMS)) converter (
        .clk, .d, .pulse_next, .step, .dirp, .dirn, .c, .ref_ok, .t_next, .t_now_n,
        .outp, .outn, .update, .cal_cell, .cal_charge
    );

endmodule
