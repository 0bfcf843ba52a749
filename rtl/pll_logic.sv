`timescale 1ns/1ps

module pll_logic #(
    parameter int RESET_NINT = 16,
    parameter int RESET_FRAC = 3277,
    parameter int RESET_GAIN = 2071,
    parameter int RESET_BAND = 8,
    parameter int RESET_TRIM = 8,
    parameter int RESET_BAL = 8,
    parameter int RESET_DTC_TRIM = 0,
    parameter int RESET_MANUAL = 0,
    parameter int RESET_START = 0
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

    if (!((RESET_NINT >= 12 && RESET_NINT <= 17) || (RESET_NINT == 18 && RESET_FRAC == 0)))
        $error("pll_logic: reset channel outside 3.0..4.5 GHz");
    if (RESET_GAIN < 0 || RESET_GAIN > 4095)
        $error("pll_logic: RESET_GAIN outside 12 bits");

    // manual mode resets to a closed loop with the output gate open
    localparam logic [5:0] RESET_MANUAL_CONTROLS = 6'b110000;

    // resets
    // the FB domain is also held in reset while the ring is disabled, because FB stops then
    logic [1:0] ref_reset_sync;
    logic       ref_reset_n;
    logic [1:0] fb_reset_sync;
    logic       fb_reset_n;
    logic       fb_clear_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            ref_reset_sync <= '0;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_reset_n = ref_reset_sync[1];
    assign fb_clear_n = rst_n && enable;

    always_ff @(posedge fb or negedge fb_clear_n)
        if (!fb_clear_n)
            fb_reset_sync <= '0;
        else
            fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    assign fb_reset_n = fb_reset_sync[1];

    // registers
    logic        start;
    logic        manual;
    logic [4:0]  nint;
    logic [15:0] frac;
    logic [11:0] gain_init;
    logic [1:0]  mu_mode;
    logic [2:0]  overrides;
    logic [3:0]  band_register;
    logic [3:0]  trim_register;
    logic [3:0]  bal_register;
    logic [5:0]  manual_controls;
    logic [15:0] status;
    logic [11:0] gain;
    logic [11:0] gain_difference;
    logic [3:0]  refused_address;

    pll_regs #(
        .RESET_NINT(RESET_NINT),
        .RESET_FRAC(RESET_FRAC),
        .RESET_GAIN(RESET_GAIN),
        .RESET_BAND(RESET_BAND),
        .RESET_TRIM(RESET_TRIM),
        .RESET_BAL(RESET_BAL),
        .RESET_DTC_TRIM(RESET_DTC_TRIM),
        .RESET_MANUAL(RESET_MANUAL),
        .RESET_START(RESET_START),
        .RESET_MANUAL_CONTROLS(RESET_MANUAL_CONTROLS)
    ) registers (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .reg_write(reg_write),
        .reg_address(reg_address),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .reg_refused(reg_refused),
        .refused_address(refused_address),
        .status(status),
        .gain(gain),
        .codes({bal, trim, band}),
        .gain_count(gain_difference),
        .enable(enable),
        .start(start),
        .manual(manual),
        .nint(nint),
        .frac(frac),
        .gain_init(gain_init),
        .mu_mode(mu_mode),
        .overrides(overrides),
        .band(band_register),
        .trim(trim_register),
        .bal(bal_register),
        .dtc_trim(dtc_trim),
        .manual_controls(manual_controls)
    );

    // manual codes into FB
    // BAND, TRIM, BAL and MANUAL may change in manual mode while FB runs, so each FB copy takes only a
    // value that two successive FB edges have seen alike, and a load that lands on a register write
    // is never torn.
    localparam int CODE_BITS = 18;
    localparam logic [CODE_BITS-1:0] RESET_CODES = {RESET_MANUAL_CONTROLS, 4'(RESET_BAL), 4'(RESET_TRIM),
                                                     4'(RESET_BAND)};

    logic [CODE_BITS-1:0] codes_first;
    logic [CODE_BITS-1:0] codes_second;
    logic [CODE_BITS-1:0] codes_held;
    logic [3:0]           band_code;
    logic [3:0]           trim_code;
    logic [3:0]           bal_code;
    logic [5:0]           manual_code;

    always_ff @(posedge fb or negedge fb_reset_n)
        if (!fb_reset_n) begin
            codes_first  <= RESET_CODES;
            codes_second <= RESET_CODES;
            codes_held   <= RESET_CODES;
        end else begin
            codes_first  <= {manual_controls, bal_register, trim_register, band_register};
            codes_second <= codes_first;
            if (codes_first == codes_second)
                codes_held <= codes_second;
        end

    assign {manual_code, bal_code, trim_code, band_code} = codes_held;

    // reference monitor and count window
    logic       toggle;
    logic       monitor_closed_loop;
    logic       monitor_counting;
    logic       window_request;
    logic [4:0] settle_cycles;
    logic [9:0] window_cycles;
    logic       drive_up;
    logic       drive_down;
    logic       window_open;
    logic       window_done;

    ref_monitor monitor (
        .ref_clk(ref_clk),
        .ref_reset_n(ref_reset_n),
        .clock(fb),
        .reset_n(fb_reset_n),
        .closed_loop(monitor_closed_loop),
        .counting(monitor_counting),
        .armed(arm),
        .band(band),
        .toggle(toggle),
        .ref_lost(ref_lost)
    );

    ref_window window (
        .ref_clk(ref_clk),
        .ref_reset_n(ref_reset_n),
        .clock(fb),
        .reset_n(fb_reset_n),
        .request(window_request),
        .settle_cycles(settle_cycles),
        .window_cycles(window_cycles),
        .drive_up(drive_up),
        .drive_down(drive_down),
        .open(window_open),
        .done(window_done),
        .force_up(force_up),
        .force_down(force_down)
    );

    // sequencer
    logic [3:0]  state_code;
    logic [4:0]  channel_integer;
    logic [15:0] channel_fraction;
    logic [15:0] modulator_frac;
    logic        gain_load;
    logic        gain_update;
    logic        bal_load;
    logic        bal_update;
    logic        scale_start;
    logic        scale_done;
    logic [20:0] scale_numerator;
    logic [20:0] scale_denominator;
    logic        lock_restart;
    logic        lock_mask;
    logic        calibrating;
    logic        stall_clear;

    pll_seq #(
        .RESET_NINT(RESET_NINT),
        .RESET_FRAC(RESET_FRAC),
        .RESET_BAND(RESET_BAND),
        .RESET_TRIM(RESET_TRIM),
        .RESET_MANUAL(RESET_MANUAL),
        .RESET_MANUAL_CONTROLS(RESET_MANUAL_CONTROLS)
    ) sequencer (
        .clock(fb),
        .reset_n(fb_reset_n),
        .start(start),
        .manual(manual),
        .nint(nint),
        .frac(frac),
        .overrides(overrides),
        .band_register(band_code),
        .trim_register(trim_code),
        .manual_controls(manual_code),
        .locked(locked),
        .ref_lost(ref_lost),
        .trip(trip),
        .toggle(toggle),
        .window_open(window_open),
        .window_done(window_done),
        .scale_done(scale_done),
        .gain_saturated(gain_saturated),
        .bal_saturated(bal_saturated),
        .cal_stalled(cal_stalled),
        .state_code(state_code),
        .channel_integer(channel_integer),
        .channel_fraction(channel_fraction),
        .band(band),
        .trim(trim),
        .modulator_frac(modulator_frac),
        .window_request(window_request),
        .settle_cycles(settle_cycles),
        .window_cycles(window_cycles),
        .drive_up(drive_up),
        .drive_down(drive_down),
        .hold(hold),
        .prop_enable(prop_enable),
        .preset_int(preset_int),
        .preset_prop(preset_prop),
        .cut(cut),
        .arm(arm),
        .sync(sync),
        .out_enable(out_enable),
        .cal_done(cal_done),
        .cal_failed(cal_failed),
        .trim_rail(trim_rail),
        .gain_load(gain_load),
        .gain_update(gain_update),
        .bal_load(bal_load),
        .bal_update(bal_update),
        .scale_start(scale_start),
        .scale_numerator(scale_numerator),
        .scale_denominator(scale_denominator),
        .lock_restart(lock_restart),
        .lock_mask(lock_mask),
        .calibrating(calibrating),
        .stall_clear(stall_clear),
        .monitor_closed_loop(monitor_closed_loop),
        .monitor_counting(monitor_counting),
        .gain_difference(gain_difference)
    );

    lock_detect detector (
        .clock(fb),
        .reset_n(fb_reset_n),
        .toggle(toggle),
        .restart(lock_restart),
        .mask(lock_mask),
        .calibrating(calibrating),
        .stall_clear(stall_clear),
        .sign(sign),
        .locked(locked),
        .cal_stalled(cal_stalled)
    );

    // modulator and DTC
    logic [15:0] accumulator;
    logic [15:0] accumulator_next;
    logic        carry;
    logic        coarse;
    logic        code_clamped;

    mash1 #(.NINT(RESET_NINT), .FRAC(RESET_FRAC)) modulator (
        .clock(fb),
        .reset_n(fb_reset_n),
        .nint(channel_integer),
        .frac(modulator_frac),
        .accumulator(accumulator),
        .accumulator_next(accumulator_next),
        .carry(carry),
        .ratio(ratio)
    );

    dtc_lms #(.RESET_GAIN(RESET_GAIN), .RESET_BAL(RESET_BAL)) lms (
        .clock(fb),
        .reset_n(fb_reset_n),
        .accumulator_next(accumulator_next),
        .sign(sign),
        .mu_mode(mu_mode),
        .gain_load(gain_load),
        .gain_init(gain_init),
        .gain_update(gain_update),
        .bal_load(bal_load),
        .bal_init(bal_code),
        .bal_update(bal_update),
        .scale_start(scale_start),
        .scale_numerator(scale_numerator),
        .scale_denominator(scale_denominator),
        .code(code),
        .gain(gain),
        .bal(bal),
        .coarse(coarse),
        .scale_done(scale_done),
        .gain_saturated(gain_saturated),
        .bal_saturated(bal_saturated),
        .code_clamped(code_clamped)
    );

    assign status = {1'b0, trim_rail, cal_failed, coarse, state_code, code_clamped, 1'b0, bal_saturated,
                     gain_saturated, cal_stalled, cal_done, ref_lost, locked};

`ifndef SYNTHESIS
    always @(posedge fb)
        if (fb_reset_n) begin
            assert (ratio >= 5'd11 && ratio <= 5'd20)
            else $error("pll_logic: divider ratio %0d outside 11..20", ratio);
            assert (!(force_up && force_down))
            else $error("pll_logic: both proportional switches forced");
            assert (!(preset_int && !hold))
            else $error("pll_logic: integral pump drives a preset VINT");
        end
`endif

endmodule
