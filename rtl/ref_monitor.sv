`timescale 1ns/1ps

module ref_monitor #(
    parameter int LOOP_TIMEOUT = 5,
    parameter int UNARMED_TIMEOUT = 3,
    parameter int COUNT_TIMEOUT = 16,
    parameter int RETURN_TOGGLES = 16
) (
    input  logic ref_clk,
    input  logic ref_reset_n,
    input  logic clock,
    input  logic reset_n,
    input  logic closed_loop,
    input  logic counting,
    input  logic armed,
    output logic toggle,
    output logic ref_lost
);

    if (LOOP_TIMEOUT < 3 || LOOP_TIMEOUT > 63 || COUNT_TIMEOUT < LOOP_TIMEOUT || COUNT_TIMEOUT > 63)
        $error("ref_monitor: timeouts outside 3..63 or the counting timeout below the loop timeout");
    if (UNARMED_TIMEOUT < 3 || UNARMED_TIMEOUT > LOOP_TIMEOUT)
        $error("ref_monitor: UNARMED_TIMEOUT outside 3..LOOP_TIMEOUT");
    if (RETURN_TOGGLES < 1 || RETURN_TOGGLES > 255)
        $error("ref_monitor: RETURN_TOGGLES outside 1..255");

    // divide by 4 on the falling edge of REF
    // the output changes every 2 reference cycles, midway between FB edges in lock
    logic [1:0] divider;

    always_ff @(negedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n)
            divider <= '0;
        else
            divider <= divider + 2'd1;

    // crossing into FB
    logic [2:0] synchroniser;
    logic       changed;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            synchroniser <= '0;
        else
            synchroniser <= {synchroniser[1:0], divider[1]};

    assign toggle = synchroniser[1];
    assign changed = synchroniser[1] != synchroniser[2];

    // timeout and return
    logic [5:0] since_change;
    logic [7:0] returned;
    logic [5:0] timeout;
    logic       watching;

    // With ARM low a stopped reference leaves one PFD output on, and the pumps slow FB by up to about
    // 20 % within a few cycles. The shorter timeout keeps the flag inside 8 reference periods, and it
    // still passes FB up to 1.5 times the reference.
    assign watching = closed_loop || counting;
    assign timeout = counting ? 6'(COUNT_TIMEOUT) : armed ? 6'(LOOP_TIMEOUT) : 6'(UNARMED_TIMEOUT);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            since_change <= '0;
            returned     <= '0;
            ref_lost     <= 1'b0;
        end else if (!watching) begin
            since_change <= '0;
            returned     <= '0;
            ref_lost     <= 1'b0;
        end else if (changed) begin
            since_change <= '0;
            if (ref_lost) begin
                if (returned == 8'(RETURN_TOGGLES - 1)) begin
                    returned <= '0;
                    ref_lost <= 1'b0;
                end else begin
                    returned <= returned + 8'd1;
                end
            end
        end else if (since_change >= timeout - 6'd1) begin
            returned <= '0;
            ref_lost <= 1'b1;
        end else begin
            since_change <= since_change + 6'd1;
        end
    end

endmodule
