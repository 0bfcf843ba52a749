`timescale 1ns/1ps

module pll_regs #(
    parameter int RESET_NINT = 16,
    parameter int RESET_FRAC = 3277,
    parameter int RESET_GAIN = 2071,
    parameter int RESET_BAND = 8,
    parameter int RESET_TRIM = 8,
    parameter int RESET_BAL = 8,
    parameter int RESET_DTC_TRIM = 0,
    parameter int RESET_MANUAL = 0,
    parameter int RESET_START = 0,
    parameter logic [5:0] RESET_MANUAL_CONTROLS = 6'b110000
) (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        reg_refused,
    output logic [3:0]  refused_address,
    input  logic [15:0] status,
    input  logic [11:0] gain,
    input  logic [11:0] codes,
    input  logic [11:0] gain_count,
    output logic        enable,
    output logic        start,
    output logic        manual,
    output logic [4:0]  nint,
    output logic [15:0] frac,
    output logic [11:0] gain_init,
    output logic [1:0]  mu_mode,
    output logic [2:0]  overrides,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [3:0]  bal,
    output logic [1:0]  dtc_trim,
    output logic [5:0]  manual_controls
);

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] CHANNEL_INTEGER = 4'd1;
    localparam logic [3:0] CHANNEL_FRACTION = 4'd2;
    localparam logic [3:0] GAIN_INIT = 4'd3;
    localparam logic [3:0] LMS = 4'd4;
    localparam logic [3:0] OVERRIDE = 4'd5;
    localparam logic [3:0] BAND = 4'd6;
    localparam logic [3:0] TRIM = 4'd7;
    localparam logic [3:0] BAL = 4'd8;
    localparam logic [3:0] DTC_TRIM = 4'd9;
    localparam logic [3:0] MANUAL = 4'd10;
    localparam logic [3:0] STATUS = 4'd11;
    localparam logic [3:0] GAIN = 4'd12;
    localparam logic [3:0] CODES = 4'd13;
    localparam logic [3:0] GAIN_COUNT = 4'd14;
    localparam logic [3:0] REFUSED = 4'd15;
    localparam int STATUS_REFUSED = 6;

    if (!((RESET_NINT >= 12 && RESET_NINT <= 17) || (RESET_NINT == 18 && RESET_FRAC == 0)))
        $error("pll_regs: reset channel outside 3.0..4.5 GHz");
    if (RESET_FRAC < 0 || RESET_FRAC > 65535)
        $error("pll_regs: RESET_FRAC outside 16 bits");
    if (RESET_GAIN < 0 || RESET_GAIN > 4095)
        $error("pll_regs: RESET_GAIN outside 12 bits");
    if (RESET_BAND < 0 || RESET_BAND > 15 || RESET_TRIM < 0 || RESET_TRIM > 15 || RESET_BAL < 0 || RESET_BAL > 15)
        $error("pll_regs: reset band, trim or bal outside 4 bits");
    if (RESET_DTC_TRIM < 0 || RESET_DTC_TRIM > 3)
        $error("pll_regs: RESET_DTC_TRIM outside 2 bits");
    if (RESET_MANUAL < 0 || RESET_MANUAL > 1 || RESET_START < 0 || RESET_START > 1)
        $error("pll_regs: RESET_MANUAL and RESET_START must be 0 or 1");

    // channel range, N * 250 MHz within 3.0..4.5 GHz
    function automatic logic channel_ok(logic [15:0] integer_part, logic [15:0] fraction);
        return (integer_part >= 16'd12 && integer_part <= 16'd17) || (integer_part == 16'd18 && fraction == 16'd0);
    endfunction

    function automatic logic fits(logic [15:0] value, int bits);
        return (value >> bits) == 16'd0;
    endfunction

    logic accepted;
    logic going;
    logic going_up;

    // The FB domain reads the channel, G_INIT, LMS and OVERRIDE without a synchroniser, so they are refused
    // while the loop runs. BAND, TRIM, BAL and MANUAL are refused while the sequencer runs, and in manual
    // mode they reach FB through a filter that passes only a value seen alike on two FB edges. The channel
    // is checked as one pair when START or MANUAL rises.
    assign going = start || manual;
    assign going_up = !going && (reg_wdata[1] || reg_wdata[2]);

    always_comb begin
        case (reg_address)
            CONTROL:          accepted = fits(reg_wdata, 3) && !(going_up && !channel_ok({11'd0, nint}, frac));
            CHANNEL_INTEGER:  accepted = !going && fits(reg_wdata, 5);
            CHANNEL_FRACTION: accepted = !going;
            GAIN_INIT:        accepted = !going && fits(reg_wdata, 12);
            LMS:              accepted = !going && fits(reg_wdata, 2);
            OVERRIDE:         accepted = !going && fits(reg_wdata, 3);
            BAND, TRIM, BAL:  accepted = !start && fits(reg_wdata, 4);
            DTC_TRIM:         accepted = fits(reg_wdata, 2);
            MANUAL:           accepted = !start && fits(reg_wdata, 6);
            STATUS:           accepted = 1'b1;
            default:          accepted = 1'b0;
        endcase
    end

    // writable registers
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable          <= RESET_MANUAL != 0 || RESET_START != 0;
            start           <= RESET_START != 0;
            manual          <= RESET_MANUAL != 0;
            nint            <= 5'(RESET_NINT);
            frac            <= 16'(RESET_FRAC);
            gain_init       <= 12'(RESET_GAIN);
            mu_mode         <= '0;
            overrides       <= '0;
            band            <= 4'(RESET_BAND);
            trim            <= 4'(RESET_TRIM);
            bal             <= 4'(RESET_BAL);
            dtc_trim        <= 2'(RESET_DTC_TRIM);
            manual_controls <= RESET_MANUAL_CONTROLS;
            reg_refused     <= 1'b0;
            refused_address <= '0;
        end else if (reg_write) begin
            // the first refused address is kept until software writes a one to the flag's STATUS bit
            if (!accepted && !reg_refused) begin
                reg_refused     <= 1'b1;
                refused_address <= reg_address;
            end else if (accepted && reg_address == STATUS && reg_wdata[STATUS_REFUSED]) begin
                reg_refused     <= 1'b0;
                refused_address <= '0;
            end
            if (accepted)
                case (reg_address)
                    CONTROL:          {manual, start, enable} <= reg_wdata[2:0];
                    CHANNEL_INTEGER:  nint <= reg_wdata[4:0];
                    CHANNEL_FRACTION: frac <= reg_wdata;
                    GAIN_INIT:        gain_init <= reg_wdata[11:0];
                    LMS:              mu_mode <= reg_wdata[1:0];
                    OVERRIDE:         overrides <= reg_wdata[2:0];
                    BAND:             band <= reg_wdata[3:0];
                    TRIM:             trim <= reg_wdata[3:0];
                    BAL:              bal <= reg_wdata[3:0];
                    DTC_TRIM:         dtc_trim <= reg_wdata[1:0];
                    MANUAL:           manual_controls <= reg_wdata[5:0];
                    default:          ;
                endcase
        end
    end

    // read back
    // the status words come from the FB domain and pass two flops first
    logic [51:0] observed_first;
    logic [51:0] observed;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            observed_first <= '0;
            observed       <= '0;
        end else begin
            observed_first <= {gain_count, codes, gain, status};
            observed       <= observed_first;
        end
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            reg_rdata <= '0;
        else
            case (reg_address)
                CONTROL:          reg_rdata <= {13'd0, manual, start, enable};
                CHANNEL_INTEGER:  reg_rdata <= {11'd0, nint};
                CHANNEL_FRACTION: reg_rdata <= frac;
                GAIN_INIT:        reg_rdata <= {4'd0, gain_init};
                LMS:              reg_rdata <= {14'd0, mu_mode};
                OVERRIDE:         reg_rdata <= {13'd0, overrides};
                BAND:             reg_rdata <= {12'd0, band};
                TRIM:             reg_rdata <= {12'd0, trim};
                BAL:              reg_rdata <= {12'd0, bal};
                DTC_TRIM:         reg_rdata <= {14'd0, dtc_trim};
                MANUAL:           reg_rdata <= {10'd0, manual_controls};
                STATUS:           reg_rdata <= {observed[15:7], reg_refused, observed[5:0]};
                GAIN:             reg_rdata <= {4'd0, observed[27:16]};
                CODES:            reg_rdata <= {4'd0, observed[39:28]};
                GAIN_COUNT:       reg_rdata <= {4'd0, observed[51:40]};
                REFUSED:          reg_rdata <= {12'd0, refused_address};
                default:          reg_rdata <= '0;
            endcase
    end

`ifndef SYNTHESIS
    always @(posedge ref_clk)
        if (reset_n) begin
            assert (!going || channel_ok({11'd0, nint}, frac))
            else $error("pll_regs: channel %0d + %0d/65536 running out of range", nint, frac);
            assert ((^{reg_write, reg_address}) !== 1'bx)
            else $error("pll_regs: unknown register strobe or address");
        end
`endif

endmodule
