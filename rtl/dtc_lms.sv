`timescale 1ns/1ps

module dtc_lms #(
    parameter int RESET_GAIN = 2071,
    parameter int RESET_BAL = 8,
    parameter int COARSE_UPDATES = 1024,
    parameter int OFFSET_WINDOW = 128,
    parameter int OFFSET_THRESHOLD = 32
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [15:0] accumulator_next,
    input  logic        sign,
    input  logic [1:0]  mu_mode,
    input  logic        gain_load,
    input  logic [11:0] gain_init,
    input  logic        gain_update,
    input  logic        bal_load,
    input  logic [3:0]  bal_init,
    input  logic        bal_update,
    input  logic        scale_start,
    input  logic [20:0] scale_numerator,
    input  logic [20:0] scale_denominator,
    output logic [6:0]  code,
    output logic [11:0] gain,
    output logic [3:0]  bal,
    output logic        coarse,
    output logic        scale_done,
    output logic        gain_saturated,
    output logic        bal_saturated,
    output logic        code_clamped
);

    localparam int MU_COARSE = 1;
    localparam int MU_FINE = 2;
    localparam int MU_FROZEN = 3;

    if (RESET_GAIN < 0 || RESET_GAIN > 4095)
        $error("dtc_lms: RESET_GAIN outside 12 bits");
    if (RESET_BAL < 0 || RESET_BAL > 15)
        $error("dtc_lms: RESET_BAL outside 4 bits");
    if (COARSE_UPDATES < 1 || COARSE_UPDATES > 4095)
        $error("dtc_lms: COARSE_UPDATES outside 1..4095");
    if (OFFSET_WINDOW < 2 || OFFSET_WINDOW > 1023 || OFFSET_THRESHOLD >= OFFSET_WINDOW)
        $error("dtc_lms: offset window or threshold out of range");

    // code one cycle ahead
    // the code registered on this edge is used at the next reference edge, because the
    // divider's next edge arrives accumulator_next output periods early
    localparam logic [7:0] RESET_ROUNDED = 8'((RESET_GAIN * 65536 + (1 << 20)) >> 21);
    localparam logic [6:0] RESET_CODE = RESET_ROUNDED > 8'd127 ? 7'd127 : RESET_ROUNDED[6:0];

    logic [16:0] residue;
    logic [28:0] product;
    logic [7:0]  rounded;

    assign residue = 17'd65536 - 17'(accumulator_next);
    assign product = 29'(gain) * 29'(residue) + (29'd1 << 20);
    assign rounded = product[28:21];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            code         <= RESET_CODE;
            code_clamped <= 1'b0;
        end else begin
            code         <= rounded > 8'd127 ? 7'd127 : rounded[6:0];
            code_clamped <= rounded > 8'd127;
        end
    end

    // residue pipeline
    // SIGN read on this edge belongs to the reference edge that used the code of two edges ago
    logic [15:0] code_accumulator;
    logic [15:0] used_accumulator;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            code_accumulator <= '0;
            used_accumulator <= '0;
        end else begin
            code_accumulator <= accumulator_next;
            used_accumulator <= code_accumulator;
        end
    end

    // sign-LMS on g
    // SIGN = 1 means FB was early at the sampler. With g too small the DTC delay is too short, so
    // FB is early for a residue above 1/2 and late below it, and g must rise when SIGN equals the
    // residue's top bit. A residue of exactly 1/2 has no sign and makes no update.
    logic [11:0] updates;
    logic [2:0]  step;
    logic        raise;
    logic [12:0] raised;
    logic [12:0] lowered;
    logic        scale_busy;

    assign coarse = updates < 12'(COARSE_UPDATES);
    assign raise = sign == used_accumulator[15];

    always_comb begin
        case (mu_mode)
            2'(MU_COARSE): step = 3'd4;
            2'(MU_FINE):   step = 3'd1;
            2'(MU_FROZEN): step = 3'd0;
            default:       step = coarse ? 3'd4 : 3'd1;
        endcase
    end

    assign raised = {1'b0, gain} + 13'(step);
    assign lowered = {1'b0, gain} - 13'(step);

    // period ratio scaling by restoring division
    logic [33:0] dividend;
    logic [33:0] quotient;
    logic [21:0] remainder;
    logic [21:0] trial;
    logic [5:0]  steps_left;
    logic        quotient_bit;
    logic [33:0] quotient_next;

    assign trial = {remainder[20:0], dividend[33]};
    assign quotient_bit = trial >= {1'b0, scale_denominator};
    assign quotient_next = {quotient[32:0], quotient_bit};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            gain       <= 12'(RESET_GAIN);
            updates    <= '0;
            scale_busy <= 1'b0;
            scale_done <= 1'b0;
            dividend   <= '0;
            quotient   <= '0;
            remainder  <= '0;
            steps_left <= '0;
        end else begin
            scale_done <= 1'b0;
            if (gain_load) begin
                gain       <= gain_init;
                updates    <= '0;
                scale_busy <= 1'b0;
            end else if (scale_start && !scale_busy) begin
                dividend   <= 34'(gain) * 34'(scale_numerator) + 34'(scale_denominator >> 1);
                quotient   <= '0;
                remainder  <= '0;
                steps_left <= 6'd34;
                scale_busy <= 1'b1;
            end else if (scale_busy) begin
                dividend   <= dividend << 1;
                quotient   <= quotient_next;
                remainder  <= quotient_bit ? trial - {1'b0, scale_denominator} : trial;
                steps_left <= steps_left - 6'd1;
                if (steps_left == 6'd1) begin
                    scale_busy <= 1'b0;
                    scale_done <= 1'b1;
                    gain       <= quotient_next > 34'd4095 ? 12'd4095 : quotient_next[11:0];
                end
            end else if (gain_update && mu_mode != 2'(MU_FROZEN) && used_accumulator != 16'h8000) begin
                if (raise)
                    gain <= raised > 13'd4095 ? 12'd4095 : raised[11:0];
                else
                    gain <= lowered[12] ? 12'd0 : lowered[11:0];
                if (updates != 12'd4095)
                    updates <= updates + 12'd1;
            end
        end
    end

    assign gain_saturated = gain == 12'd0 || gain == 12'd4095;

    // offset loop on BAL
    // a mean SIGN of 1 means FB settles early, which more UP current in the integral pump
    // (a higher BAL) removes
    logic [9:0]         window_count;
    logic signed [10:0] sign_sum;
    logic signed [10:0] sign_sum_next;

    assign sign_sum_next = sign ? sign_sum + 11'sd1 : sign_sum - 11'sd1;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            bal          <= 4'(RESET_BAL);
            window_count <= '0;
            sign_sum     <= '0;
        end else if (bal_load) begin
            bal          <= bal_init;
            window_count <= '0;
            sign_sum     <= '0;
        end else if (bal_update) begin
            if (window_count == 10'(OFFSET_WINDOW - 1)) begin
                window_count <= '0;
                sign_sum     <= '0;
                if (sign_sum_next > $signed(11'(OFFSET_THRESHOLD)) && bal != 4'd15)
                    bal <= bal + 4'd1;
                else if (sign_sum_next < -$signed(11'(OFFSET_THRESHOLD)) && bal != 4'd0)
                    bal <= bal - 4'd1;
            end else begin
                window_count <= window_count + 10'd1;
                sign_sum     <= sign_sum_next;
            end
        end
    end

    assign bal_saturated = bal == 4'd0 || bal == 4'd15;

`ifndef SYNTHESIS
    always @(posedge clock)
        if (reset_n) begin
            assert (!(scale_start && scale_denominator == '0))
            else $error("dtc_lms: scaling by a zero period");
            assert (!(gain_update && scale_busy))
            else $error("dtc_lms: gain update while scaling");
        end
`endif

endmodule
