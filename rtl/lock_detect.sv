`timescale 1ns/1ps

module lock_detect #(
    parameter int LOCK_INTERVALS = 32,
    parameter int STALL_CYCLES = 1024
) (
    input  logic clock,
    input  logic reset_n,
    input  logic toggle,
    input  logic restart,
    input  logic mask,
    input  logic calibrating,
    input  logic stall_clear,
    input  logic sign,
    output logic locked,
    output logic cal_stalled
);

    if (LOCK_INTERVALS < 2 || LOCK_INTERVALS > 255)
        $error("lock_detect: LOCK_INTERVALS outside 2..255");
    if (STALL_CYCLES < 16 || STALL_CYCLES > 65535)
        $error("lock_detect: STALL_CYCLES outside 16..65535");

    // interval of the divided reference in FB cycles
    // only a finished interval is judged, so a stopped reference is left to ref_monitor, and the
    // first interval after a mask is skipped because it began under the mask
    logic       toggle_last;
    logic       rising;
    logic       primed;
    logic [2:0] interval;
    logic [7:0] good;

    assign rising = toggle && !toggle_last;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            toggle_last <= 1'b0;
            primed      <= 1'b0;
            interval    <= '0;
            good        <= '0;
            locked      <= 1'b0;
        end else begin
            toggle_last <= toggle;
            if (rising)
                interval <= 3'd1;
            else if (interval != 3'd7)
                interval <= interval + 3'd1;

            if (restart) begin
                primed <= 1'b0;
                good   <= '0;
                locked <= 1'b0;
            end else if (mask) begin
                primed <= 1'b0;
            end else if (rising) begin
                primed <= 1'b1;
                if (!primed) begin
                    good <= '0;
                end else if (interval == 3'd4) begin
                    if (good == 8'(LOCK_INTERVALS - 1))
                        locked <= 1'b1;
                    else
                        good <= good + 8'd1;
                end else begin
                    good   <= '0;
                    locked <= 1'b0;
                end
            end
        end
    end

    // stalled calibration
    logic        sign_last;
    logic [15:0] constant_cycles;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            sign_last       <= 1'b0;
            constant_cycles <= '0;
            cal_stalled     <= 1'b0;
        end else begin
            sign_last <= sign;
            if (stall_clear) begin
                constant_cycles <= '0;
                cal_stalled     <= 1'b0;
            end else if (calibrating) begin
                if (sign != sign_last) begin
                    constant_cycles <= '0;
                    cal_stalled     <= 1'b0;
                end else if (constant_cycles == 16'(STALL_CYCLES - 1)) begin
                    cal_stalled <= 1'b1;
                end else begin
                    constant_cycles <= constant_cycles + 16'd1;
                end
            end
        end
    end

endmodule
