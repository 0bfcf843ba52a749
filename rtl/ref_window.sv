`timescale 1ns/1ps

module ref_window (
    input  logic       ref_clk,
    input  logic       ref_reset_n,
    input  logic       clock,
    input  logic       reset_n,
    input  logic       request,
    input  logic [4:0] settle_cycles,
    input  logic [9:0] window_cycles,
    input  logic       drive_up,
    input  logic       drive_down,
    output logic       open,
    output logic       done,
    output logic       force_up,
    output logic       force_down
);

    typedef enum logic [1:0] {IDLE, SETTLE, OPEN, DONE} window_state_t;

    // request into the reference domain
    logic [1:0]    request_sync;
    window_state_t state;
    window_state_t state_next;
    logic [9:0]    cycles;
    logic [9:0]    cycles_next;
    logic          open_ref;
    logic          done_ref;
    logic          drive_up_ref;
    logic          drive_down_ref;
    logic          requested;

    assign requested = request_sync[1];

    always_comb begin
        state_next = state;
        cycles_next = cycles;
        if (!requested) begin
            state_next = IDLE;
            cycles_next = '0;
        end else begin
            case (state)
                IDLE: begin
                    state_next = SETTLE;
                    cycles_next = 10'(settle_cycles);
                end
                SETTLE:
                    if (cycles <= 10'd1) begin
                        state_next = OPEN;
                        cycles_next = window_cycles;
                    end else begin
                        cycles_next = cycles - 10'd1;
                    end
                OPEN:
                    if (cycles <= 10'd1)
                        state_next = DONE;
                    else
                        cycles_next = cycles - 10'd1;
                default:
                    state_next = DONE;
            endcase
        end
    end

    // open and done leave the domain from their own flops to avoid decoding glitches
    always_ff @(negedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            request_sync   <= '0;
            state          <= IDLE;
            cycles         <= '0;
            open_ref       <= 1'b0;
            done_ref       <= 1'b0;
            drive_up_ref   <= 1'b0;
            drive_down_ref <= 1'b0;
        end else begin
            request_sync   <= {request_sync[0], request};
            state          <= state_next;
            cycles         <= cycles_next;
            open_ref       <= state_next == OPEN;
            done_ref       <= state_next == DONE;
            drive_up_ref   <= drive_up && (state_next == SETTLE || state_next == OPEN);
            drive_down_ref <= drive_down && (state_next == SETTLE || state_next == OPEN);
        end
    end

    // pump switches high while REF is high
    // The enables change on the falling edge, while REF is low, so the gated outputs cannot glitch. A
    // reference that stops high never brings that edge, so the sequencer's own drive also gates the
    // switch and releases it once the loss is flagged. It rises before and falls after the
    // reference-side enable in every count, so it never shortens a pulse.
    assign force_up = drive_up_ref && ref_clk && drive_up;
    assign force_down = drive_down_ref && ref_clk && drive_down;

    // state into FB
    logic [1:0] open_sync;
    logic [1:0] done_sync;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            open_sync <= '0;
            done_sync <= '0;
        end else begin
            open_sync <= {open_sync[0], open_ref};
            done_sync <= {done_sync[0], done_ref};
        end
    end

    assign open = open_sync[1];
    assign done = done_sync[1];

`ifndef SYNTHESIS
    always @(negedge ref_clk)
        if (ref_reset_n)
            assert (!(drive_up_ref && drive_down_ref))
            else $error("ref_window: both pump switches forced");
`endif

endmodule
