`timescale 1ns/1ps

// stands in for pll_logic in the model's own tests: a fixed channel, gain and codes, loop closed from reset
`ifndef MODEL_STANDIN_NINT
`define MODEL_STANDIN_NINT 16
`define MODEL_STANDIN_FRAC 0
`define MODEL_STANDIN_GAIN 2048
`define MODEL_STANDIN_BAND 11
`define MODEL_STANDIN_TRIM 8
`define MODEL_STANDIN_BAL 8
`endif
`ifndef MODEL_STANDIN_RATIO_SHIFT
`define MODEL_STANDIN_RATIO_SHIFT 0
`endif

module pll_logic #(
    parameter int RESET_NINT = `MODEL_STANDIN_NINT,
    parameter int RESET_FRAC = `MODEL_STANDIN_FRAC,
    parameter int RESET_GAIN = `MODEL_STANDIN_GAIN,
    parameter int RESET_BAND = `MODEL_STANDIN_BAND,
    parameter int RESET_TRIM = `MODEL_STANDIN_TRIM,
    parameter int RESET_BAL = `MODEL_STANDIN_BAL,
    parameter int RESET_MANUAL = 1
) (
    input  logic        fb,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        sign,
    input  logic        trip,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [4:0]  ratio,
    output logic [6:0]  code,
    output logic [1:0]  dtc_trim,
    output logic [3:0]  band,
    output logic [3:0]  bal,
    output logic [3:0]  trim,
    output logic        enable,
    output logic        arm,
    output logic        sync,
    output logic        hold,
    output logic        prop_enable,
    output logic        preset_int,
    output logic        preset_prop,
    output logic        cut,
    output logic        force_up,
    output logic        force_down,
    output logic        out_enable,
    output logic        locked,
    output logic        ref_lost,
    output logic        cal_done,
    output logic        cal_failed,
    output logic        trim_rail,
    output logic        cal_stalled,
    output logic        gain_saturated,
    output logic        bal_saturated,
    output logic        reg_refused
);

    logic [15:0] accumulator;
    logic [15:0] accumulator_next;
    logic        carry;
    logic [11:0] gain;
    logic [3:0]  state_code;
    logic [4:0]  modulus;

    mash1 #(.NINT(RESET_NINT), .FRAC(RESET_FRAC)) modulator (
        .clock(fb),
        .reset_n(rst_n),
        .accumulator(accumulator),
        .accumulator_next(accumulator_next),
        .carry(carry),
        .ratio(modulus)
    );

    // a nonzero shift drives the divider out of range on purpose
    assign ratio = modulus + 5'(`MODEL_STANDIN_RATIO_SHIFT);

    dtc_code #(.GAIN(RESET_GAIN)) delay_code (
        .clock(fb),
        .reset_n(rst_n),
        .accumulator_next(accumulator_next),
        .code(code)
    );

    assign gain = 12'(RESET_GAIN);
    assign state_code = '0;
    assign reg_rdata = '0;
    assign dtc_trim = 2'd1;
    assign band = 4'(RESET_BAND);
    assign bal = 4'(RESET_BAL);
    assign trim = 4'(RESET_TRIM);
    assign {enable, prop_enable, out_enable} = 3'b111;
    logic [3:0] refused_address;

    assign refused_address = '0;
    assign {arm, sync, hold, preset_int, preset_prop, cut, force_up, force_down} = '0;
    assign {locked, ref_lost, cal_done, cal_failed, trim_rail, cal_stalled, gain_saturated, bal_saturated,
            reg_refused} = '0;

endmodule
