`timescale 1ns/1ps

module ref_monitor #(
    parameter int LOOP_TIMEOUT = 5,
    parameter int UNARMED_TIMEOUT = 3,
    parameter int RETURN_TOGGLES = 16
) (
    input  logic       ref_clk,
    input  logic       ref_reset_n,
    input  logic       clock,
    input  logic       reset_n,
    input  logic       closed_loop,
    input  logic       counting,
    input  logic       armed,
    input  logic [3:0] band,
    output logic       toggle,
    output logic       ref_lost
);

    if (LOOP_TIMEOUT < 3 || LOOP_TIMEOUT > 63)
        $error("ref_monitor: LOOP_TIMEOUT outside 3..63");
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

    // toggle spacing
    // FB cycles in each of the last two toggle intervals, counted in every state, so that a counting
    // state knows how fast FB runs in its band
    logic [5:0] spacing;
    logic [5:0] spacing_last;
    logic [5:0] spacing_before;
    logic [5:0] widest;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            spacing        <= '0;
            spacing_last   <= 6'd2;
            spacing_before <= 6'd2;
        end else if (changed) begin
            spacing        <= '0;
            spacing_last   <= spacing == 6'd63 ? 6'd63 : spacing + 6'd1;
            spacing_before <= spacing_last;
        end else if (spacing != 6'd63) begin
            spacing <= spacing + 6'd1;
        end
    end

    assign widest = spacing_last > spacing_before ? spacing_last : spacing_before;

    // band raised
    // A raised band runs FB up to about 1.5 times faster (four bands up from band 8), and the synchroniser's
    // delay shrinks with it, which makes the next toggle interval look short. The counting timeout is
    // therefore two cycles longer until three toggles have been seen in the new band. The search raises
    // the band by one step only near the channel, where FB runs at about the reference, so a stop is
    // still flagged within 8 reference periods.
    logic [3:0] band_before;
    logic [1:0] raised;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            band_before <= '0;
            raised      <= '0;
        end else begin
            band_before <= band;
            if (band > band_before)
                raised <= 2'd3;
            else if (changed && raised != 2'd0)
                raised <= raised - 2'd1;
        end
    end

    // timeout and return
    logic [6:0] since_change;
    logic [7:0] returned;
    logic [6:0] timeout;
    logic [6:0] count_timeout;
    logic       watching;

    // While counting, FB runs at the trial band's frequency, not at the reference's. The counting timeout
    // is the widest of the last two toggle intervals and half as much again, rounded up. It passes FB
    // rising by a third between two toggles, and it flags a stop within 8 reference periods for FB down
    // to two thirds of the reference.
    assign count_timeout = 7'(widest) + ((7'(widest) + 7'd1) >> 1) + (raised != 2'd0 ? 7'd2 : 7'd0);

    // With ARM low a stopped reference leaves one PFD output on, and the pumps slow FB by up to about
    // 20 % within a few cycles. The shorter timeout keeps the flag inside 8 reference periods, and it
    // still passes FB up to 1.5 times the reference.
    assign watching = closed_loop || counting;
    assign timeout = counting ? count_timeout : armed ? 7'(LOOP_TIMEOUT) : 7'(UNARMED_TIMEOUT);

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
        end else if (since_change >= timeout - 7'd1) begin
            returned <= '0;
            ref_lost <= 1'b1;
        end else begin
            since_change <= since_change + 7'd1;
        end
    end

endmodule
