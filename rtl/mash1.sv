`timescale 1ns/1ps

module mash1 #(
    parameter int NINT = 16,
    parameter int FRAC = 0
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [4:0]  nint = 5'(NINT),
    input  logic [15:0] frac = 16'(FRAC),
    output logic [15:0] accumulator,
    output logic [15:0] accumulator_next,
    output logic        carry,
    output logic [4:0]  ratio
);

    if (NINT < 11 || NINT > 19)
        $error("mash1: NINT outside the divider's 11..19");
    if (FRAC < 0 || FRAC > 65535)
        $error("mash1: FRAC outside 16 bits");

    logic [16:0] sum;

    assign sum = {1'b0, accumulator} + {1'b0, frac};
    assign accumulator_next = sum[15:0];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= '0;
            carry       <= 1'b0;
            ratio       <= 5'(NINT);
        end else begin
            accumulator <= sum[15:0];
            carry       <= sum[16];
            ratio       <= nint + 5'(sum[16]);
        end
    end

`ifndef SYNTHESIS
    always @(posedge clock)
        if (reset_n)
            assert (nint >= 5'd11 && nint <= 5'd19)
            else $error("mash1: nint %0d leaves the divider's range", nint);
`endif

endmodule
