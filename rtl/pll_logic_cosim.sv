`timescale 1ns/1ps

module pll_logic_cosim #(
    parameter int RESET_NINT = 16,
    parameter int RESET_FRAC = 3277,
    parameter int RESET_GAIN = 2071,
    parameter int RESET_BAND = 8,
    parameter int RESET_TRIM = 8,
    parameter int RESET_BAL = 8,
    parameter int RESET_DTC_TRIM = 0,
    parameter int RESET_MANUAL = 1,
    parameter int RESET_START = 0
) (
    input  logic [4:0]  din,
    output logic [42:0] dout
);

    logic        fb;
    logic        rst_n;
    logic        ref_clk;
    logic        sign;
    logic        trip;
    logic [15:0] reg_rdata;
    logic [4:0]  ratio;
    logic [6:0]  code;
    logic [1:0]  dtc_trim;
    logic [3:0]  band;
    logic [3:0]  bal;
    logic [3:0]  trim;
    logic        enable;
    logic        arm;
    logic        hold;
    logic        prop_enable;
    logic        preset_int;
    logic        preset_prop;
    logic        cut;
    logic        force_up;
    logic        force_down;
    logic        out_enable;
    logic        locked;
    logic        ref_lost;
    logic        cal_done;
    logic        cal_stalled;
    logic        gain_saturated;
    logic        bal_saturated;
    logic        reg_refused;

    assign {trip, sign, ref_clk, rst_n, fb} = din;

    pll_logic #(
        .RESET_NINT(RESET_NINT),
        .RESET_FRAC(RESET_FRAC),
        .RESET_GAIN(RESET_GAIN),
        .RESET_BAND(RESET_BAND),
        .RESET_TRIM(RESET_TRIM),
        .RESET_BAL(RESET_BAL),
        .RESET_DTC_TRIM(RESET_DTC_TRIM),
        .RESET_MANUAL(RESET_MANUAL),
        .RESET_START(RESET_START)
    ) logic_top (
        .fb(fb),
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .sign(sign),
        .trip(trip),
        .reg_write(1'b0),
        .reg_address(4'd0),
        .reg_wdata(16'd0),
        .reg_rdata(reg_rdata),
        .ratio(ratio),
        .code(code),
        .dtc_trim(dtc_trim),
        .band(band),
        .bal(bal),
        .trim(trim),
        .enable(enable),
        .arm(arm),
        .hold(hold),
        .prop_enable(prop_enable),
        .preset_int(preset_int),
        .preset_prop(preset_prop),
        .cut(cut),
        .force_up(force_up),
        .force_down(force_down),
        .out_enable(out_enable),
        .locked(locked),
        .ref_lost(ref_lost),
        .cal_done(cal_done),
        .cal_stalled(cal_stalled),
        .gain_saturated(gain_saturated),
        .bal_saturated(bal_saturated),
        .reg_refused(reg_refused)
    );

    // ratio and code in the low twelve bits
    assign dout = {reg_refused, bal_saturated, gain_saturated, cal_stalled, cal_done, ref_lost, locked,
                   out_enable, force_down, force_up, cut, preset_prop, preset_int, prop_enable, hold, arm,
                   enable, trim, bal, band, dtc_trim, code, ratio};

endmodule
