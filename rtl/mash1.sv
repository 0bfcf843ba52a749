`timescale 1ns/1ps

module mash1 #(
    parameter int NINT = 16,
    parameter int FRAC = 0
) (
    input  logic        clock,
    input  logic        reset_n,
    output logic [15:0] accumulator,
    output logic [15:0] accumulator_next,
    output logic        carry,
    output logic [4:0]  ratio
);

    logic [16:0] sum;

    assign sum = {1'b0, accumulator} + 17'(FRAC);
    assign accumulator_next = sum[15:0];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= '0;
            carry       <= 1'b0;
            ratio       <= 5'(NINT);
        end else begin
            accumulator <= sum[15:0];
            carry       <= sum[16];
            ratio       <= 5'(NINT) + 5'(sum[16]);
        end
    end

endmodule
